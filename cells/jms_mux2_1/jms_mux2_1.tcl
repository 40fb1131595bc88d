# jms_mux2_1 layout

source frame/frame.tcl
source cells/jms_mux2_1/mux2.tcl

mux2::draw jms_mux2_1 14 1
