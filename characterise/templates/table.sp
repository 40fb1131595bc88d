* {TITLE}

.lib cornerMOSlv.lib {MODEL}
.temp {TEMP}
.option {OPTIONS}
.include {NETLIST}
.param settle={SETTLE} load={LOAD}

* supplies and side inputs
VHI hi 0 {VDD}
{SOURCES}

* cells and loads
{INSTANCES}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
{RUNS}
quit
.endc
.end
