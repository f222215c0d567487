# Detector mismatch bench: operating point of a few draws

The dummy switch of ss_sampler has drain and source on vhold, and ngspice reports a singular matrix at an internal node of its model (`n.xsamp.ndum#di` or `#t`) in the operating point. With the nominal devices gmin stepping gets past it. At the slow corner seed 1 failed both kinds of gmin stepping and was found by source stepping, which `ngspice.run` had rejected along with every gmin failure, and seed 3 failed source stepping and the transient operating point too.

`ngspice.run` now keeps an operating point that source stepping found after gmin stepping failed, and still fails a run where source stepping fails or any later line is fatal (tests of both in `tests/test_ngspice.py`). The mismatch bench runs a detector deck whose operating point was not found once more with gmin at 1e-13 S instead of 1e-12 S. Where that fails too, as for seed 3 at slow, a deck with the plain operating point alone (which ignores the deck's `.ic` and converged by source stepping) gives every named node's voltage, and the runs start from those with `uic`, the filter nodes at their usual `.ic`. Seed 3 at slow then ran, locked 12.5 mV above vref.

    python3 -m censa.detector_mismatch --corner slow
