# Taps

set tap_distance 18

cut_rows
tapcell -distance $tap_distance -tapcell_master jms_tap_1
