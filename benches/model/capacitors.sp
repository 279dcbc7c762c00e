* Model capacitors: each MIM size of the netlist at the corner
* Each size is drawn once between an AC source and ground, as its instance
* line in the netlist gives it, and read from the current at 1 MHz.
@UNITS@

.control
set num_threads=1
ac lin 1 1meg 1meg
@PRINTS@
.endc
.end
