# Characterised cells

# function in Liberty syntax; max_capacitance in pF; pairs lists lead and
# partner inputs that always differ and switch together; selects lists the
# select pins, whose edges the held deck also measures just after the data
# input that they turn on has moved
set cells {
    jms_mux2_1 {
        inputs {A0 A1 S}
        outputs {X}
        function {X {(!S*A0)+(S*A1)}}
        max_capacitance 0.3
        selects {S}
    }
    jms_mux2_2 {
        inputs {A0 A1 S}
        outputs {X}
        function {X {(!S*A0)+(S*A1)}}
        max_capacitance 0.6
        selects {S}
    }
    jms_csmux_2 {
        inputs {A0 A1 S S_N}
        outputs {XN}
        function {XN {!((S_N*A0)+(S*A1))}}
        pairs {S S_N}
        max_capacitance 0.3
        selects {S}
    }
}
