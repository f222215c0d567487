# Benches: runs side by side read a part-written start-up file

Once the ring bench's bands ran in four decks side by side, one of the model fits stopped at its first ring deck: ngspice found no model pmos_lvt ("Unknown model type bsimcmg_va"), because its start-up file, which loads the kit's BSIM-CMG, was empty when it read it. Every run in a folder writes the same .spiceinit there before it starts, and write_text truncates the file first, so a run starting a moment after another could find it empty.

The file is now written under a name of its own and moved into place whole, and left alone when it already holds the right text. A test with threads that rewrite and read it fails on the in-place write and passes now.

    python3 -m censa.snapshot --dir build/runs/fits
    python3 -m pytest -q tests/test_ngspice.py
