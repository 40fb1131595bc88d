# Characterised cells

# function in Liberty syntax; max_capacitance in pF
set cells {
    jms_mux2_1 {
        inputs {A0 A1 S}
        outputs {X}
        function {X {(!S*A0)+(S*A1)}}
        max_capacitance 0.3
    }
    jms_mux2_2 {
        inputs {A0 A1 S}
        outputs {X}
        function {X {(!S*A0)+(S*A1)}}
        max_capacitance 0.6
    }
}
