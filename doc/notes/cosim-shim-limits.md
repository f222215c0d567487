# Co-simulation: the Icarus shim's port width and the wrapper's path

Two faults of the co-simulation were met while the logic was given the analog controls, both on a deck of the logic alone with ideal clocks, the deck that the test below now runs.

The wrapper's single output port grew to 47 bits. ngspice then ran at full CPU without advancing or writing anything, with no message, even for a 10 ns run. With 28 bits the deck finished in under a second, and with 33 it hung again, so the Icarus shim of d_cosim is taken to handle no more than 32 bits a port. The departures from the operating point now leave by a second port of 19 bits, which d_cosim maps after the first.

ngspice lowercases the model line, quoted strings included, so the absolute path of the compiled wrapper in sim_args did not exist when the run folder's name held capitals (build/helperC), and ngspice reported "Unable to open input file". The wrapper is now named relative to the run folder, where it is built.

    python3 -m pytest tests/test_cosim.py -k drives_the_deck
