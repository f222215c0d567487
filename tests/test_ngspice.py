# ============================================================================
# test_ngspice.py                   Data files, measure lines and plain decks
# ============================================================================

import pathlib
import subprocess

import numpy as np
import pytest

from censa import corners, ngspice
from censa.ngspice import SimulationError

TYPICAL = corners.Corner("typical", "tt", 0.700, 25)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

GOOD_DATA = """\
 time            v(ph0)          v(vctrl)
 0.00000000e+00  0.00000000e+00  3.00000000e-01
 1.00000000e-12  3.50000000e-01  3.00100000e-01
 2.00000000e-12  7.00000000e-01  3.00200000e-01
"""


def written(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    data = ngspice.read_wrdata(written(tmp_path, GOOD_DATA))

    assert list(data) == ["time", "v(ph0)", "v(vctrl)"]
    assert data["time"] == pytest.approx([0.0, 1e-12, 2e-12], abs=1e-24)
    assert data["v(ph0)"] == pytest.approx([0.0, 0.35, 0.7], abs=1e-12)
    assert data["v(vctrl)"] == pytest.approx([0.3, 0.3001, 0.3002], abs=1e-12)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        ngspice.read_wrdata(tmp_path / "never_written.txt")


BAD_DATA = {
    "garbled row":          GOOD_DATA.replace("3.50000000e-01", "3.5e-01x"),
    "short row":            GOOD_DATA.replace("  3.00100000e-01", ""),
    "extra column":         "".join(line + "  1.0\n" if row else line + "\n"
                                    for row, line in enumerate(GOOD_DATA.splitlines())),
    "time out of order":    GOOD_DATA.replace("2.00000000e-12", "0.50000000e-12"),
    "nan":                  GOOD_DATA.replace("3.50000000e-01", "nan"),
    "inf":                  GOOD_DATA.replace("3.00200000e-01", "inf"),
    "one row":              "\n".join(GOOD_DATA.splitlines()[:2]) + "\n",
    "empty":                "",
}


@pytest.mark.parametrize("name", BAD_DATA)
def test_read_wrdata_bad_file(tmp_path, name):
    with pytest.raises(SimulationError):
        ngspice.read_wrdata(written(tmp_path, BAD_DATA[name]))


@pytest.mark.parametrize("tstop", [2e-12, 2e-12 * (1 + 0.9e-6), 1e-12])
def test_read_wrdata_reaches_stop_time(tmp_path, tstop):
    assert len(ngspice.read_wrdata(written(tmp_path, GOOD_DATA), tstop)["time"]) == 3


@pytest.mark.parametrize("tstop", [2e-12 * (1 + 1.1e-6), 3e-12, 1e-9])
def test_read_wrdata_short_of_stop_time(tmp_path, tstop):
    with pytest.raises(SimulationError, match="short of its stop time"):
        ngspice.read_wrdata(written(tmp_path, GOOD_DATA), tstop)


@pytest.mark.parametrize("tstop", [0.0, -2e-12, np.nan, np.inf, "2 ps"])
def test_read_wrdata_bad_stop_time(tmp_path, tstop):
    with pytest.raises(ValueError):
        ngspice.read_wrdata(written(tmp_path, GOOD_DATA), tstop)


# ----------------------------------------------------------------------------
# Stale data files
# ----------------------------------------------------------------------------

STALE_DECK = """\
* writes two data files
V1 a 0 0.7
R1 a 0 1k
.control
tran 1p 10p
wrdata wave.txt v(a)
  WRDATA sub/other.txt v(a)
* wrdata kept.txt v(a)
.endc
.end
"""


def test_stale_data_is_deleted_before_the_run(tmp_path, monkeypatch):
    (tmp_path / "sub").mkdir()
    for name in ("wave.txt", "sub/other.txt", "kept.txt"):
        (tmp_path / name).write_text(GOOD_DATA)
    seen = []

    # ngspice that ends cleanly but writes no data
    def silent(command, cwd, stdout, **options):
        seen.append(sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*.txt")))
        stdout.write(f"{ngspice.DONE}\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(ngspice.subprocess, "run", silent)
    ngspice.run(STALE_DECK, tmp_path, "stale")

    assert seen == [["kept.txt"]]
    for name in ("wave.txt", "sub/other.txt"):
        with pytest.raises(SimulationError, match="was not written"):
            ngspice.read_wrdata(tmp_path / name)


# ----------------------------------------------------------------------------
# Measure lines
# ----------------------------------------------------------------------------

LOG = """\
Circuit: * ring bench

No. of Data Rows : 20032

  Measurements for Transient Analysis

tdelay              =  6.931510e-10 targ=  1.698151e-09 trig=  1.005000e-09
tdelay_fall         =  7.5e-10
power = -1.52E-03
freq_band3 = 7.25e9

Error: measure  tfail  trig(TRIG) : out of interval
 .meas tran tfail trig v(in) val=0.5 rise=5 targ v(out) val=0.5 rise=5 failed!
tfail = failed
"""


def test_measures_present():
    found = ngspice.measures(LOG, ["tdelay", "tdelay_fall", "power", "freq_band3"])

    assert found == {"tdelay": pytest.approx(6.931510e-10, rel=1e-12, abs=0), "tdelay_fall": pytest.approx(7.5e-10, rel=1e-12, abs=0),
                     "power": pytest.approx(-1.52e-3, rel=1e-12, abs=0), "freq_band3": pytest.approx(7.25e9, rel=1e-12, abs=0)}


@pytest.mark.parametrize("name", ["tfail", "tdelay_rise", "tdel", "freq"])
def test_measures_missing_or_failed(name):
    with pytest.raises(SimulationError):
        ngspice.measures(LOG, ["tdelay", name])


# ----------------------------------------------------------------------------
# Plain decks
# ----------------------------------------------------------------------------

DECK = """\
* ring bench
.include ../spice/ring_vco.sp
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.inc 'cells/inverter.sp'
.include "/work/elsewhere/stimulus.sp"
Vdd vdd 0 {vdd}
.control
tran 1p 1n
.endc
.end
"""


@pytest.fixture
def deck(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    (tmp_path / "benches").mkdir()
    path = tmp_path / "benches" / "ring.sp"
    path.write_text(DECK)
    return ngspice.plain_deck(path, TYPICAL).splitlines()


def test_plain_deck_header_follows_title(deck):
    header = ngspice.header_text(TYPICAL).splitlines()

    assert deck[0] == "* ring bench"
    assert deck[1:1 + len(header)] == header
    assert deck[1] == ".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm"
    assert ".temp 25" in header
    assert ".param vdd=0.7" in header


def test_plain_deck_includes(deck, tmp_path):
    root = tmp_path.resolve()

    assert f'.include "{root / "spice" / "ring_vco.sp"}"' in deck
    assert f'.inc "{root / "benches" / "cells" / "inverter.sp"}"' in deck
    assert '.include "/work/elsewhere/stimulus.sp"' in deck
    assert not any("7nm_FF" in line for line in deck)
    assert sum("/asap7/models/" in line for line in deck) == 1


def test_plain_deck_keeps_body(deck):
    assert deck[-5:] == ["Vdd vdd 0 {vdd}", ".control", "tran 1p 1n", ".endc", ".end"]


def test_plain_deck_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        ngspice.plain_deck(tmp_path / "none.sp", TYPICAL)


# ----------------------------------------------------------------------------
# Runs on ngspice
# ----------------------------------------------------------------------------
# ngspice 45 answers an .ic on a missing node with
#   Warning : IC on non-existent node - x1.nosuch, ignored
# and runs on from zero.

IC_DECK = """\
* initial condition on node {node}
.subckt rc a b
R1 a b 1k
C1 b 0 1p
.ends
V1 a 0 0.7
X1 a b rc
.ic v({node})=0.3
.control
set wr_singlescale
set wr_vecnames
tran 1p 10p uic
wrdata wave.txt v(b)
.endc
.end
"""


@pytest.fixture
def plain_ngspice(tmp_path, monkeypatch):
    """ngspice on one thread, without the kit's start-up file."""
    place = tmp_path / "spiceinit"
    place.mkdir()
    (place / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(place))
    return tmp_path / "run"


def test_ic_on_existing_node(plain_ngspice):
    ngspice.run(IC_DECK.format(node="b"), plain_ngspice, "ic")
    data = ngspice.read_wrdata(plain_ngspice / "wave.txt", 10e-12)

    assert data["v(b)"][0] == pytest.approx(0.3, abs=1e-6)
    with pytest.raises(SimulationError, match="short of its stop time"):
        ngspice.read_wrdata(plain_ngspice / "wave.txt", 20e-12)


@pytest.mark.parametrize("node", ["nosuchnode", "x1.nosuch"])
def test_ic_on_missing_node(plain_ngspice, node):
    with pytest.raises(SimulationError, match="non-existent node"):
        ngspice.run(IC_DECK.format(node=node), plain_ngspice, "ic")

    assert f"IC on non-existent node - {node}, ignored" in (plain_ngspice / "ic.log").read_text()


# ----------------------------------------------------------------------------
# Relative run folders
# ----------------------------------------------------------------------------
# ngspice runs inside the run folder, so a relative path that reaches a deck's
# .include would be looked up from there a second time.

RC_CELL = """\
.subckt rc a b
R1 a b {res_scale*1k}
C1 b 0 {cap_scale*1p}
.ends
"""

INCLUDE_DECK = """\
* context on a relative folder
{includes}V1 a 0 0.7
X1 a b rc
.control
set wr_singlescale
set wr_vecnames
tran 1p 10p
wrdata wave.txt v(b)
.endc
.end
"""


def test_context_on_relative_folder(tmp_path, monkeypatch):
    place = tmp_path / "spiceinit"
    place.mkdir()
    (place / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(place))
    monkeypatch.chdir(tmp_path)
    header = pathlib.Path("build/runs/rel/header.spice")
    netlist = pathlib.Path("build/runs/rel/cells.spice")
    header.parent.mkdir(parents=True)
    header.write_text(".param vdd=0.7 res_scale=1 cap_scale=1\n")
    netlist.write_text(RC_CELL)
    context = ngspice.Context(TYPICAL, header, netlist, "build/runs/rel")

    assert context.folder.is_absolute() and context.header.is_absolute() and context.netlist.is_absolute()
    ngspice.run(INCLUDE_DECK.format(includes=context.includes()), context.folder / "deck", "deck")
    assert ngspice.read_wrdata(context.folder / "deck" / "wave.txt", 10e-12)["v(b)"][-1] > 0


@pytest.mark.parametrize("nice", [0, 5])
def test_run_at_a_lower_priority(nice, tmp_path, monkeypatch):
    """A run with nice starts ngspice under nice(1) at that niceness, and reads the same wave."""
    place = tmp_path / "spiceinit"
    place.mkdir()
    (place / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(place))
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=0.7 res_scale=1 cap_scale=1\n")
    netlist.write_text(RC_CELL)
    context = ngspice.Context(TYPICAL, header, netlist, tmp_path, nice)
    seen = []
    real = subprocess.run
    monkeypatch.setattr(subprocess, "run", lambda command, **kw: seen.append(command) or real(command, **kw))

    ngspice.run(INCLUDE_DECK.format(includes=context.includes()), tmp_path / "deck", "deck", context.nice)

    assert seen[0][:3] == (["nice", "-n", "5"] if nice else ["ngspice", "-b", "deck.sp"])
    assert ngspice.read_wrdata(tmp_path / "deck" / "wave.txt", 10e-12)["v(b)"][-1] > 0


def test_plain_deck_on_relative_folder_loads_the_kit(monkeypatch, tmp_path):
    """python3 -m censa.ngspice with a relative --dir, as make crossings gives it: the kit's BSIM-CMG loads."""
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    deck = tmp_path / "inverter.sp"
    deck.write_text("* inverter\n.param aj=1.2e-15 pj=88n\nVdd vdd 0 {vdd}\nVin a 0 0\n"
                    "Np y a vdd vdd pmos_rvt l=20n nfin=2\nNn y a 0 0 nmos_rvt l=20n nfin=2\n"
                    ".control\nop\nlet out_v = v(y)\nprint out_v\n.endc\n")
    ngspice.main([str(deck), "--dir", "runs/rel"])
    log = (tmp_path / "runs" / "rel" / "inverter.log").read_text()
    assert "Unknown model type" not in log
    assert float(ngspice.measures(log, ["out_v"])["out_v"]) == pytest.approx(0.7, abs=0.01)


def test_context_made_on_relative_folder(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    context = ngspice.context("typical", "runs/rel", blocks=("loop_filter",))

    assert context.folder == tmp_path / "runs" / "rel"
    assert f'.include "{tmp_path / "runs" / "rel" / "header.spice"}"' in context.includes()


# ----------------------------------------------------------------------------
# Start-up file shared by runs side by side
# ----------------------------------------------------------------------------

def test_userinit_kept_when_unchanged(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    place = pathlib.Path(ngspice._userinit(tmp_path))
    first = (place / ".spiceinit").stat().st_ino
    ngspice._userinit(tmp_path)
    assert (place / ".spiceinit").stat().st_ino == first
    assert "osdi" in (place / ".spiceinit").read_text()


def test_userinit_never_read_part_written(tmp_path, monkeypatch):
    import os
    import threading

    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    place = pathlib.Path(ngspice._userinit(tmp_path))
    whole = (place / ".spiceinit").read_text()
    seen, stop = [], threading.Event()

    def writer():
        for _ in range(200):
            # another run's older start-up file, put in place whole
            spare = place / f"stale.{threading.get_ident()}"
            spare.write_text("stale\n")
            os.replace(spare, place / ".spiceinit")
            ngspice._userinit(tmp_path)

    def reader():
        while not stop.is_set():
            text = (place / ".spiceinit").read_text()
            if text != "stale\n":
                seen.append(text)

    readers = [threading.Thread(target=reader) for _ in range(2)]
    writers = [threading.Thread(target=writer) for _ in range(4)]
    for thread in readers + writers:
        thread.start()
    for thread in writers:
        thread.join()
    stop.set()
    for thread in readers:
        thread.join()
    assert seen and all(text == whole for text in seen)


def test_an_operating_point_found_by_source_stepping_is_kept():
    found = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
             "Note: Starting true gmin stepping\nWarning: singular matrix:  check node n.x1.m1#t\n\n"
             "Warning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n")
    assert not ngspice.FATAL.search(ngspice.RECOVERED.sub("", found))
    lost = found.replace("Note: Source stepping completed\n", "Warning: source stepping failed\n")
    assert ngspice.FATAL.search(ngspice.RECOVERED.sub("", lost))
    alone = "Warning: Dynamic gmin stepping failed\ntimestep too small\n"
    assert ngspice.FATAL.search(ngspice.RECOVERED.sub("", alone))


# ----------------------------------------------------------------------------
# Crossings under signoff
# ----------------------------------------------------------------------------

SIGNOFF_SLOW = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_CORNER": "slow",
                "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "110", "SIGNOFF_RES_SCALE": "1.2",
                "SIGNOFF_CAP_SCALE": "1.2"}


@pytest.mark.parametrize("moved, crossing", [({}, None), ({"SIGNOFF_TEMP": "-40"}, "slow_cold"),
                                             ({"SIGNOFF_TEMP": "-40", "SIGNOFF_WIRE_CAP": "0.3e-15"}, "slow_cold"),
                                             ({"SIGNOFF_RES_SCALE": "0.8", "SIGNOFF_CAP_SCALE": "0.8"},
                                              "slow_passive_lo"),
                                             ({"SIGNOFF_TEMP": "-40", "SIGNOFF_PROCESS": "tt"}, None)])
def test_signoff_corner_with_a_range_moved_is_its_crossing(monkeypatch, tmp_path, moved, crossing):
    """signoff runs an `at` row at the slow corner with -40 C in SIGNOFF_TEMP: that is slow_cold."""
    for name, value in (SIGNOFF_SLOW | moved | {"SIGNOFF_DIR": str(tmp_path)}).items():
        monkeypatch.setenv(name, value)
    context = ngspice.context()
    assert context.corner.name == "slow"
    assert corners.crossing_of(context.corner) == crossing
    assert context.corner.temp == float((SIGNOFF_SLOW | moved)["SIGNOFF_TEMP"])


def test_signed_off_corners_are_no_crossing():
    assert [corners.crossing_of(corner) for corner in corners.signed_off()] == [None, None, None]
    assert [corners.crossing_of(corner) for corner in corners.CROSSINGS] == [corner.name for corner in corners.CROSSINGS]
