Design notes
============

Each note records a design failure met in simulation, its cause and its fix, with the run that
showed it. Runs are schematic simulations in ngspice on the kit's models unless a note says
otherwise.

