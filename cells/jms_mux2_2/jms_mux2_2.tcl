# jms_mux2_2 layout

source frame/frame.tcl
source cells/mux2/mux2.tcl

mux2::draw jms_mux2_2 10 2
