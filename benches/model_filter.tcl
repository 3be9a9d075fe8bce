# =============================================================================
# model_filter.tcl
# Model bench deck of the behavioural filter
# =============================================================================

# model filter with the fitted parameters, in the transistor filter's fixture
proc model_bench::write_filter_deck {channel run params} {
    dict with run {}
    if {![file isfile $params] || [file size $params] == 0} {
        fail "no parameters in $params"
    }

    puts $channel [subst -nocommands -nobackslashes {COPAL model bench -- the model filter
.include $header
.include $params
.include $root/model/copal.spice
.param code=8
.include $root/benches/copal_fixture.spice
X1 vdd 0 in1 0 0 out ipin code3 code2 code1 code0 pd copal_model
Vmi iref ipin 0
Vsig src 0 dc {vdd/2} ac 1 pulse({vdd/2-0.1} {vdd/2+0.1} 100n 1n 1n 10u 20u)
Vpd pds 0 0
Iref vref iref 10u
.control}]

    # responses, then the step
    foreach code {0 8 15} {
        code_pins $channel $code $vdd
        ac_response $channel $dir mod c$code
    }
    step $channel $vdd $dir/step_model.dat

    # responses off the fit
    off_responses $channel $dir mod $vdd $temperature

    puts $channel "quit"
    puts $channel ".endc"
    puts $channel ".end"
}
