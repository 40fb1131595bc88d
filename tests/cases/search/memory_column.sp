* Toy column with memory for the toggle-rate search
* The output is an RC low-pass of 100 ps copy of the inverted square wave, and
* a slow branch of about 12 ns loads it, so its swing depends on what the square
* wave did for many periods before.

VDD vdd 0 {vdd}

EA_ma a_ma vdd in_ma 0 -1
R1_ma a_ma out_ma 1k
C1_ma out_ma 0 100f
R2_ma out_ma slow_ma 30k
C2_ma slow_ma 0 0.4p

EA_mb a_mb vdd in_mb 0 -1
R1_mb a_mb out_mb 1k
C1_mb out_mb 0 100f
R2_mb out_mb slow_mb 30k
C2_mb slow_mb 0 0.4p
