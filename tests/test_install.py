# ============================================================================
# test_install.py                   Package imported from this checkout
# ============================================================================

import pathlib

import numpy as np

import censa

CHECKOUT = pathlib.Path(__file__).resolve().parents[1]


def test_censa_from_this_checkout():
    # An editable install elsewhere on the machine would otherwise test another tree's code
    assert pathlib.Path(censa.__file__).resolve() == CHECKOUT / "model" / "censa" / "__init__.py"


def test_numpy_two():
    assert int(np.__version__.split(".")[0]) >= 2
    assert hasattr(np, "trapezoid")
