* {TITLE}

.lib cornerMOSlv.lib {MODEL}
.temp {TEMP}
.option {OPTIONS}
.include {NETLIST}

* side inputs
VHI hi 0 {VDD}

* one cell and one supply per input state
{INSTANCES}

.control
op
{PRINTS}
quit
.endc
.end
