# Parameters of the Verilog-A view: closed-form fits of the device tables

package require math::optimize

namespace eval clampsize {
    # The model's fixed corner and thermal voltage at its temperature
    variable model_corner tt_27
    variable model_vtherm [expr {8.617333e-5 * 300.15}]

    # Fits stop after this many evaluations, and each fit's residual must
    # stay within its bound: rms and largest error of ln(ID) for the devices,
    # largest relative error for the capacitances, and largest error in V
    # for the switching threshold
    variable fit_evaluations 4000
    variable fit_rounds 3
    variable fit_floor 1e-12
    variable fit_bounds {
        clamp {rms 0.10 max 0.40}
        inv_pfet {rms 0.15 max 0.40}
        inv_nfet {rms 0.10 max 0.40}
        restorer {rms 0.20 max 0.60}
        capacitor {max 0.05}
        gate {max 0.05}
        trip {max 0.01}
    }

    # The model drives the chain's devices at |VGS| = VDD, so their fits
    # start at the lowest supply of the trip runs. The pull-down conducts
    # only once the first stage has switched, after a pulse, so its fit
    # leaves out |VDS| above 2.5 times VDD, where the table's current
    # climbs steeply with the drain.
    variable pull_down_reach 2.5

    # Timer resistor body of the model card (resbody of the combined kit:
    # tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom 25 C), at res nom
    variable model_card_resistor {tc1 -2.47e-3 tc2 2.7e-6 tnom 25.0}

    proc softplus {x} {
        if {$x > 30.0} {
            return $x
        }
        return [expr {log(1.0 + exp($x))}]
    }

    # |ID|/W in A/um of the closed form shared with models/rc_clamp.va: a
    # symmetric charge-sheet interpolation with threshold roll-off (sigma),
    # a saturation voltage shortened by kappa, mobility reduction (theta1,
    # theta2) and an output conductance that falls with the overdrive
    # (lambda, vlambda). Voltages are in the n-channel sense; a p-channel
    # device takes |VGS| and |VDS|.
    proc mos_per_um {parameters vgs vds} {
        variable model_vtherm
        dict with parameters {}
        if {$vds < 0} {
            return [expr {-[mos_per_um $parameters [expr {$vgs - $vds}] [expr {-$vds}]]}]
        }
        set pinch [expr {($vgs - $vt + $sigma * $vds) / $n}]
        set forward [softplus [expr {$pinch / (2.0 * $model_vtherm)}]]
        set reverse [softplus [expr {($pinch - $vds / $kappa) / (2.0 * $model_vtherm)}]]
        set overdrive [expr {2.0 * $n * $model_vtherm * $forward}]
        return [expr {$is * ($forward * $forward - $reverse * $reverse)
            * (1.0 + $lambda * $vds / (1.0 + $overdrive / $vlambda))
            / (1.0 + $theta1 * $overdrive + $theta2 * $overdrive * $overdrive)}]
    }

    # Table points of one device and length above the floor current, at
    # least LOW in |VGS| and at most HIGH in |VDS|, as vgs vds id
    proc fit_points {key corner l {low 0.0} {high Inf}} {
        variable fit_floor
        lassign [current_grid $key $corner $l] path vgs_axis vds_axis grid
        set points {}
        foreach vgs $vgs_axis {
            if {$vgs < $low} {
                continue
            }
            foreach vds $vds_axis {
                set id [dict get $grid $vgs $vds]
                if {$vds <= $high && $id > $fit_floor} {
                    lappend points [list $vgs $vds $id]
                }
            }
        }
        if {[llength $points] < 20} {
            error "$path: only [llength $points] points of l $l above [format %g $fit_floor] A/um to fit"
        }
        return $points
    }

    # Log errors of a closed form over the points, as rms and largest
    proc mos_residual {parameters points} {
        set sum 0.0
        set largest 0.0
        foreach point $points {
            lassign $point vgs vds id
            set fit [mos_per_um $parameters $vgs $vds]
            if {$fit <= 0} {
                return [list Inf Inf]
            }
            set error [expr {log($fit / $id)}]
            set sum [expr {$sum + $error * $error}]
            set largest [expr {max($largest, abs($error))}]
        }
        return [list [expr {sqrt($sum / [llength $points])}] $largest]
    }

    # Search coordinates keep every parameter in its range: logs of the
    # positive ones and a logistic kappa between 0 and 1
    proc mos_parameters {x} {
        lassign $x log_is vt log_n log_theta1 log_theta2 sigma log_lambda logit_kappa log_vlambda
        return [dict create is [expr {exp($log_is)}] vt $vt n [expr {exp($log_n)}] \
            theta1 [expr {exp($log_theta1)}] theta2 [expr {exp($log_theta2)}] sigma $sigma \
            lambda [expr {exp($log_lambda)}] kappa [expr {1.0 / (1.0 + exp(-$logit_kappa))}] \
            vlambda [expr {exp($log_vlambda)}]]
    }

    proc mos_cost {points args} {
        set parameters [mos_parameters $args]
        set sum 0.0
        foreach point $points {
            lassign $point vgs vds id
            set fit [mos_per_um $parameters $vgs $vds]
            if {$fit <= 0} {
                return 1e30
            }
            set error [expr {log($fit / $id)}]
            set sum [expr {$sum + $error * $error}]
        }
        return $sum
    }

    # Starting points of the search: weak and strong output conductance.
    # The search is local, so the fit keeps the best of both.
    variable mos_starts {
        {theta1 0.3 theta2 0.05 sigma 0.05 lambda 0.05 vlambda 0.3}
        {theta1 0.3 theta2 0.2 sigma 0.01 lambda 4.0 vlambda 0.05}
    }

    # Fit of one device at one length over |VGS| of at least LOW and |VDS|
    # of at most HIGH: parameters, rms and largest log error
    proc fit_mos {key l {low 0.0} {high Inf} {corner ""}} {
        variable model_corner
        variable fit_evaluations
        variable fit_rounds
        variable mos_starts
        if {$corner eq ""} {
            set corner $model_corner
        }
        set points [fit_points $key $corner $l $low $high]
        set vth [summary $key $corner $l vth]
        lassign [lindex [lsort -real -index 2 $points] end] vgs vds id

        set best {}
        foreach start $mos_starts {
            dict with start {}
            set x [list 0.0 $vth [expr {log(1.4)}] [expr {log($theta1)}] [expr {log($theta2)}] \
                $sigma [expr {log($lambda)}] 1.0 [expr {log($vlambda)}]]
            lset x 0 [expr {log($id / [mos_per_um [mos_parameters $x] $vgs $vds])}]
            for {set round 0} {$round < $fit_rounds} {incr round} {
                set result [math::optimize::nelderMead [list [namespace current]::mos_cost $points] \
                    $x -scale {0.5 0.05 0.1 0.5 0.5 0.02 0.5 0.5 0.5} -maxiter $fit_evaluations]
                set x [dict get $result x]
            }
            set cost [dict get $result y]
            if {![llength $best] || $cost < [lindex $best 0]} {
                set best [list $cost $x]
            }
        }
        set parameters [mos_parameters [lindex $best 1]]
        lassign [mos_residual $parameters $points] rms largest
        return [dict create parameters $parameters rms $rms max $largest points [llength $points] \
            low $low high $high]
    }

    # Timer capacitor: C(v) = floor + step (1 + tanh((v - v0) / width)) / 2
    proc capacitor_form {parameters v} {
        dict with parameters {}
        return [expr {$floor + 0.5 * $step * (1.0 + tanh(($v - $v0) / $width))}]
    }

    proc capacitor_parameters {x} {
        lassign $x log_floor log_step v0 log_width
        return [dict create floor [expr {exp($log_floor)}] step [expr {exp($log_step)}] \
            v0 $v0 width [expr {exp($log_width)}]]
    }

    proc capacitor_cost {curve args} {
        set parameters [capacitor_parameters $args]
        set sum 0.0
        foreach pair $curve {
            lassign $pair v c
            set sum [expr {$sum + pow([capacitor_form $parameters $v] / $c - 1.0, 2)}]
        }
        return $sum
    }

    # Fit of a MOS capacitance over its voltage, given as pairs of v and C
    # sorted by v: parameters and largest relative error
    proc fit_capacitance {curve where} {
        variable fit_evaluations
        if {[llength $curve] < 5} {
            error "$where: only [llength $curve] points to fit"
        }
        set previous ""
        foreach pair $curve {
            lassign $pair v c
            if {![plain_number $v] || ![plain_number $c] || $c <= 0} {
                error "$where: '$pair' is no voltage and positive capacitance"
            }
            if {$previous ne "" && $v <= $previous} {
                error "$where: the voltages are not in rising order at $v V"
            }
            set previous $v
        }
        set low [lindex $curve 0 1]
        set high [lindex $curve end 1]
        if {$high <= $low} {
            error "$where: C does not rise over v, so it is no MOS capacitance going into inversion"
        }
        set x [list [expr {log($low)}] [expr {log($high - $low)}] \
            [expr {0.5 * ([lindex $curve 0 0] + [lindex $curve end 0])}] [expr {log(0.1)}]]
        foreach round {1 2 3} {
            set result [math::optimize::nelderMead [list [namespace current]::capacitor_cost $curve] \
                $x -scale {0.2 0.2 0.1 0.3} -maxiter $fit_evaluations]
            set x [dict get $result x]
        }
        set parameters [capacitor_parameters $x]
        set largest 0.0
        foreach pair $curve {
            lassign $pair v c
            set largest [expr {max($largest, abs([capacitor_form $parameters $v] / $c - 1.0))}]
        }
        return [dict create parameters $parameters max $largest points [llength $curve]]
    }

    # Fit of one timer capacitor unit
    proc fit_capacitor {{corner ""}} {
        variable model_corner
        if {$corner eq ""} {
            set corner $model_corner
        }
        lassign [capacitor_curve $corner] path curve
        return [fit_capacitance $curve $path]
    }

    # Threshold of the first stage against VDD: least-squares line through
    # the trip bench's thresholds, given as pairs of vdd and threshold
    proc fit_trip {pairs} {
        if {[llength $pairs] < 2} {
            error "a line through the switching threshold needs two supplies, got [llength $pairs]"
        }
        set count [llength $pairs]
        set sx 0.0
        set sy 0.0
        set sxx 0.0
        set sxy 0.0
        foreach pair $pairs {
            lassign $pair vdd threshold
            if {![plain_number $vdd]} {
                error "supply '$vdd' of a trip run is not a number"
            }
            if {![plain_number $threshold]} {
                error "switching threshold '$threshold' at '$vdd' is not a number"
            }
            set sx [expr {$sx + $vdd}]
            set sy [expr {$sy + $threshold}]
            set sxx [expr {$sxx + $vdd * $vdd}]
            set sxy [expr {$sxy + $vdd * $threshold}]
        }
        # Rounding leaves the spread of equal supplies a little above 0
        if {[llength [lsort -unique -real [lmap pair $pairs {lindex $pair 0}]]] < 2} {
            error "a line through the switching threshold needs two different supplies"
        }
        set spread [expr {$count * $sxx - $sx * $sx}]
        set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
        set offset [expr {($sy - $slope * $sx) / $count}]
        set largest 0.0
        foreach pair $pairs {
            lassign $pair vdd threshold
            set largest [expr {max($largest, abs($offset + $slope * $vdd - $threshold))}]
        }
        return [dict create parameters [dict create offset $offset slope $slope] max $largest points $count]
    }

    # A fit passes when each residual it reports is within its bound
    proc fit_misses {key fit} {
        variable fit_bounds
        if {![dict exists $fit_bounds $key]} {
            error "no residual bound for the fit of $key"
        }
        set misses {}
        dict for {measure bound} [dict get $fit_bounds $key] {
            if {![dict exists $fit $measure]} {
                error "the fit of $key reports no $measure residual"
            }
            set value [dict get $fit $measure]
            if {![string is double -strict $value] || !($value >= 0 && $value <= $bound)} {
                lappend misses "$key $measure residual $value is past its bound $bound"
            }
        }
        return $misses
    }

    # Capacitances of the supply and the clamp gate, from AC runs of the
    # schematic NETLIST at tt with VDD at 2 V and the timer at 0.2 V, as
    # early in a 2 kV pulse, and the gate held at each of GATES in turn.
    # They take in the clamp's gate and junction capacitances with the
    # chain's drains and wells, which set how far the gate lags VDD in the
    # first nanosecond. The gate's current with VDD driven gives the
    # coupling into the gate; the clamp's own drain current with the gate
    # driven would take in channel charge instead. Returns the gate's
    # capacitance to VSS over its voltage, and the coupling and the rest of
    # the supply's capacitance, each the mean over the gate's voltages.
    variable capacitance_bias {vdd 2.0 timer 0.2}
    variable gate_biases {0.0 0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6 1.8 2.0}
    proc node_capacitances {cell netlist folder} {
        variable capacitance_bias
        variable gate_biases
        dict with capacitance_bias {}
        set omega [expr {2 * acos(-1) * 1e6}]
        set deck [list "Node capacitances of $cell" \
            [model_header tt nom nom 27] \
            ".include [file normalize $netlist]" \
            "Xdut vdd 0 $cell" \
            "Vdd vdd 0 dc $vdd ac 0" \
            "Vgate xdut.gate 0 dc 0 ac 0" \
            "Vtimer xdut.timer 0 dc $timer" \
            ".control" \
            "set num_threads=1" \
            "foreach bias $gate_biases" \
            "  alter vgate dc = \$bias" \
            "  alter vgate ac = 0" \
            "  alter vdd ac = 1" \
            "  ac lin 1 1meg 1meg" \
            "  let supply_f = abs(imag(i(vdd))) / $omega" \
            "  let coupling_f = abs(imag(i(vgate))) / $omega" \
            "  alter vdd ac = 0" \
            "  alter vgate ac = 1" \
            "  ac lin 1 1meg 1meg" \
            "  let gate_f = abs(imag(i(vgate))) / $omega" \
            {  echo "bias_v = $bias"} \
            {  echo "supply_f = $&ac1.supply_f"} \
            {  echo "coupling_f = $&ac1.coupling_f"} \
            {  echo "gate_f = $&gate_f"} \
            "  destroy all" \
            "end" \
            ".endc" ".end"]
        file mkdir $folder
        write_text [file join $folder run.sp] [join $deck \n]\n
        if {[catch {exec {*}[ngspice_command $folder]} message]} {
            error "ngspice failed in $folder: $message"
        }
        set series [bench_series $folder {bias_v supply_f coupling_f gate_f}]
        if {[llength [dict get $series bias_v]] != [llength $gate_biases]} {
            error "$folder: ngspice printed [llength [dict get $series bias_v]] gate biases, expected [llength $gate_biases]"
        }
        set curve {}
        set coupling 0.0
        set supply 0.0
        foreach bias [dict get $series bias_v] supply_f [dict get $series supply_f] \
                coupling_f [dict get $series coupling_f] gate_f [dict get $series gate_f] {
            if {!($coupling_f > 0 && $coupling_f < $supply_f && $coupling_f < $gate_f)} {
                error "$folder: at gate $bias V, supply $supply_f F, gate $gate_f F and coupling $coupling_f F make no split"
            }
            lappend curve [list $bias [expr {$gate_f - $coupling_f}]]
            set coupling [expr {$coupling + $coupling_f}]
            set supply [expr {$supply + $supply_f - $coupling_f}]
        }
        set count [llength $curve]
        return [dict create gate_curve $curve gate_vdd [expr {$coupling / $count}] \
            supply [expr {$supply / $count}]]
    }

    # Supplies of the trip runs, as fractions of the specification's VDD
    variable trip_supplies {0.6 0.8 1.0}

    # Fits and parameters of the Verilog-A view of a sized block, with the
    # trip runs on its schematic NETLIST at tt in FOLDER
    proc model_view {spec counts netlist folder} {
        variable trip_supplies
        variable model_card_resistor
        variable model_vtherm
        variable pull_down_reach
        set cell [dict get $counts cell]
        set typical {process tt res nom cap nom temp 27}

        set jobs {}
        foreach fraction $trip_supplies {
            set vdd [format %.4g [expr {$fraction * [dict get $spec vdd]}]]
            lappend jobs [dict create bench [file join $::clampsize::root benches $cell trip.spice] \
                corner $typical parameters [dict create vdd $vdd] netlist $netlist \
                folder [file join $folder trip_$vdd]]
        }
        set pairs {}
        foreach job $jobs run [run_benches $jobs] {
            lappend pairs [list [dict get $job parameters vdd] \
                [dict get [bench_result $run threshold_v] threshold_v]]
        }

        set clamp [leaf clamp_finger clamp]
        set pfet [leaf inv_unit pfet]
        set nfet [leaf inv_unit nfet]
        set restorer [leaf restorer restorer]
        set chain_low [expr {[lindex $trip_supplies 0] * [dict get $spec vdd]}]
        set fits [dict create \
            clamp [fit_mos clamp [dict get $clamp l]] \
            up [fit_mos inv_pfet [dict get $pfet l] $chain_low] \
            down [fit_mos inv_nfet [dict get $nfet l] $chain_low \
                [expr {$pull_down_reach * [dict get $spec vdd]}]] \
            restorer [fit_mos restorer [dict get $restorer l]] \
            capacitor [fit_capacitor] \
            trip [fit_trip $pairs]]
        set caps [node_capacitances $cell $netlist [file join $folder capacitances]]
        dict set fits gate [fit_capacitance [dict get $caps gate_curve] "gate capacitance of $netlist"]

        set stages [dict get $counts inv_unit]
        set widths [dict create \
            clamp [expr {[dict get $counts clamp_finger] * [leaf_width clamp_finger clamp]}] \
            up [expr {[lindex $stages end] * [leaf_width inv_unit pfet]}] \
            down [expr {[lindex $stages end] * [leaf_width inv_unit nfet]}] \
            restorer [expr {[dict get $counts restorer] * [leaf_width restorer restorer]}]]
        set load [expr {[lindex $stages 0] * ([leaf_width inv_unit pfet]
            * [summary inv_pfet tt_27 [dict get $pfet l] cgg_per_um]
            + [leaf_width inv_unit nfet] * [summary inv_nfet tt_27 [dict get $nfet l] cgg_per_um])}]

        set parameters [dict create \
            r_flat [expr {[dict get $counts res_segment] * [segment_resistance nom 27]}] \
            tc1 [dict get $model_card_resistor tc1] tc2 [dict get $model_card_resistor tc2] \
            tnom [dict get $model_card_resistor tnom] \
            cap_units [dict get $counts cap_unit]]
        dict for {name value} [dict get $fits capacitor parameters] {
            dict set parameters cap_$name $value
        }
        dict set parameters timer_load $load
        dict set parameters trip_offset [dict get $fits trip parameters offset]
        dict set parameters trip_slope [dict get $fits trip parameters slope]
        dict set parameters trip_width 0.02
        dict set parameters vtherm $model_vtherm
        foreach device {up down restorer clamp} {
            dict set parameters ${device}_w [dict get $widths $device]
            dict for {name value} [dict get $fits $device parameters] {
                dict set parameters ${device}_$name $value
            }
        }
        dict for {name value} [dict get $fits gate parameters] {
            dict set parameters gate_$name $value
        }
        dict set parameters gate_vdd [dict get $caps gate_vdd]
        dict set parameters supply [dict get $caps supply]

        set misses {}
        dict for {key fit} $fits {
            set bound_key [dict get {clamp clamp up inv_pfet down inv_nfet restorer restorer
                capacitor capacitor gate gate trip trip} $key]
            lappend misses {*}[fit_misses $bound_key $fit]
        }
        return [dict create cell $cell parameters $parameters fits $fits trips $pairs misses $misses]
    }

    # Parameters declared by the Verilog-A source, in order
    proc model_declared {path} {
        if {![file readable $path]} {
            error "cannot read the Verilog-A source $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        # One real a line, so that no declaration goes unseen
        set declared {}
        foreach line [split $text \n] {
            if {![regexp {^\s*parameter\M} $line]} {
                continue
            }
            if {![regexp {^\s*parameter\s+real\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*[^,;]+;\s*(//.*)?$} $line -> name]} {
                error "$path: cannot read the declaration '[string trim $line]'; declare one real parameter a line"
            }
            lappend declared $name
        }
        if {![llength $declared]} {
            error "$path declares no parameter"
        }
        return $declared
    }

    # The block's subcircuit on the model, with the node names of the
    # transistor-level one so that every bench runs on either. ngspice
    # ignores an unknown model parameter with a warning and runs on the
    # default, so every parameter written must be declared and every one
    # declared must be written.
    proc model_netlist {cell parameters osdi source declared} {
        set written [dict keys $parameters]
        set unknown [lmap name $written {expr {$name in $declared ? [continue] : $name}}]
        set missing [lmap name $declared {expr {$name in $written ? [continue] : $name}}]
        if {[llength $unknown]} {
            error "the model declares no parameter [join $unknown {, }]"
        }
        if {[llength $missing]} {
            error "no value for the model's parameter [join $missing {, }]"
        }
        set lines [list "* $cell: Verilog-A view of the RC-triggered supply clamp, typical corner" \
            "* Written by bin/clampsize from $source with the fits of its tt tables; edit the sizing, not this file." \
            "" ".control" "pre_osdi [file normalize $osdi]" ".endc" "" \
            ".subckt $cell VDD VSS" ".model ${cell}_va rc_clamp"]
        foreach name $declared {
            set value [dict get $parameters $name]
            if {![plain_number $value]} {
                error "the model's parameter $name = '$value' is not a number"
            }
            lappend lines "+ $name=[format %.6g $value]"
        }
        lappend lines "Nclamp VDD VSS timer gate ${cell}_va" ".ends $cell"
        return [join $lines \n]\n
    }

    # Residuals of each fit and the misses, as bin/clampsize writes them
    proc model_fits {view} {
        set fits [dict create]
        dict for {key fit} [dict get $view fits] {
            dict set fits $key [dict remove $fit parameters]
        }
        return [dict create fits $fits misses [dict get $view misses]]
    }

    # Report section of the view's fits
    proc model_report {view} {
        variable fit_bounds
        set parts {
            clamp {clamp ID table}
            up {last stage pull-up ID table}
            down {last stage pull-down ID table}
            restorer {restorer ID table}
            capacitor {timer capacitor unit C(v) table}
            gate {clamp gate C(v), AC runs of the schematic}
            trip {first stage threshold, trip runs of the schematic}
        }
        set keys {clamp clamp up inv_pfet down inv_nfet restorer restorer capacitor capacitor
            gate gate trip trip}
        set lines [list "## Verilog-A view" "" \
            "build/[dict get $view cell]/[dict get $view cell]_va.spice holds the parameters of models/rc_clamp.va, fitted to the tables at tt and 27 C, so it is a typical-corner view. The devices' fits are of ln(ID) over the table's points above 1 pA/um, with VGS and VDS as magnitudes for a p-channel device; the capacitances' are of C, and the threshold's is a line over VDD through the trip runs." "" \
            "| fit | points | window | rms | largest | bound |" "|---|---|---|---|---|---|"]
        dict for {key words} $parts {
            set fit [dict get $view fits $key]
            set bound [dict get $fit_bounds [dict get $keys $key]]
            set window {}
            if {[dict exists $fit low] && [dict get $fit low] > 0} {
                lappend window [format "VGS from %.2f V" [dict get $fit low]]
            }
            if {[dict exists $fit high] && [dict get $fit high] ne "Inf"} {
                lappend window [format "VDS to %.2f V" [dict get $fit high]]
            }
            set window [expr {[llength $window] ? [join $window {, }] : "all"}]
            set rms [expr {[dict exists $fit rms] ? [format %.3f [dict get $fit rms]] : "-"}]
            set unit [expr {$key eq "trip" ? " V" : ""}]
            lappend lines "| $words | [dict get $fit points] | $window | $rms | [format %.3f [dict get $fit max]]$unit | [join [lmap {name value} $bound {string cat "$name $value"}] {, }]$unit |"
        }
        if {[llength [dict get $view misses]]} {
            lappend lines "" "Fits past their bounds, which make compare-va refuses: [join [dict get $view misses] {; }]."
        }
        lappend lines "" "Switching threshold of the trip runs: [join [lmap pair [dict get $view trips] {format {%.3f V at VDD %s V} [lindex $pair 1] [lindex $pair 0]}] {, }]."
        return [join $lines \n]\n
    }
}
