# bench crystal and the loaded steady-state period

namespace eval crystal {
    variable motional_l 6.2e-3
    variable motional_c 4e-15
    variable motional_r 50.0
    variable shunt_c 1.5e-12
    variable pad_c 2e-12
    variable load_c 6e-12
}

proc crystal::loaded_period {} {
    variable motional_l
    variable motional_c
    variable shunt_c
    variable load_c
    set series [expr {1.0 / (2 * acos(-1) * sqrt($motional_l * $motional_c))}]
    set loaded [expr {$series * (1 + $motional_c / (2 * ($shunt_c + $load_c)))}]
    return [expr {1.0 / $loaded}]
}

# time from EN to the start of the handover testbench: reset, settling, 92 drive cycles
# and a quarter period to the motional current peak
proc crystal::handover_start {} {
    return [expr {40e-9 + 92.25 * [loaded_period]}]
}
