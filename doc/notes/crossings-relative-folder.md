# Crossings: every run started without the kit's models

`make -j8 crossings` passes each block bench a run folder relative to the checkout (`--dir build/runs/crossings/BENCH.CROSSING.run`). `python3 -m censa.ngspice` wrote the ngspice start-up file there and handed ngspice that relative folder, but ngspice runs inside the run folder, where the relative name points nowhere. It started without the compiled BSIM-CMG ("Unknown model type bsimcmg_va"), and every crossing run failed on its first transistor. The loop decks never met it, because their contexts make every path absolute (R34), and the benches run by hand had been given absolute folders.

`ngspice.run` now makes the run folder absolute before it names the start-up folder. A test runs a plain deck through `python3 -m censa.ngspice` with a relative `--dir` and checks that the kit's models loaded; it fails on the old code.

    make -j8 crossings
    python3 -m pytest -q tests/test_ngspice.py -k relative
