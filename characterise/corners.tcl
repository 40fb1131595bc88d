# Characterisation corners

# name, device corner, supply (V) and temperature (C), as the kit's Liberty;
# settle is a first guess (ns) of the time an output takes to settle at the
# cell's max_capacitance
set corners {
    typ_1p20V_25C   {model mos_tt vdd 1.20 temp 25 settle 3.5}
    slow_1p08V_125C {model mos_ss vdd 1.08 temp 125 settle 5.5}
    fast_1p32V_m40C {model mos_ff vdd 1.32 temp -40 settle 3.0}
}

# input transition index (ns), the kit's own
set slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}

# load index of the kit's mux2_1 (pF), scaled to each cell's max_capacitance
set load_shape {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
