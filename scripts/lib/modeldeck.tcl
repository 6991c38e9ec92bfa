# modeldeck.tcl: the behavioural loop's deck (bench/model_loop.sp filled in) and its digital part.
#
# The model runs in one ngspice process: the Verilog-A DCO (model/iwagro_dco.va, compiled by the
# Makefile), an analog part that samples the DCO's phase at REF (bench/model_loop.sp), and one
# d_cosim instance running Icarus on the logic (rtl/, the same RTL and d_cosim wrapper as the
# transistor loop) together with the TDC quantiser (model/tdcq.sv). ngspice here runs a single
# d_cosim instance per deck (docs/notes/model-dcosim-one-instance.md), so the quantiser sits in the
# same Icarus simulation as the logic:
#   iwagro_model_top (generated into the run folder): the logic's wrapper iwagro_cosim, its ports
#     copied from rtl/cosim/iwagro_cosim.sv, plus the quantiser's inputs; the quantiser drives the
#     logic's P, CA, CB and CNT (forced onto iwagro_logic's ports, whose names docs/interfaces.md
#     fixes) and reads REF, CAL, CALW and TRST from them;
#   logic_model (generated into the run folder): spice/logic.sp's subcircuit with the quantiser's
#     input nodes and bridges added to its d_cosim instance.
# Nothing of the logic is copied by hand: a change of the logic's wrapper or subcircuit is taken up
# by the next run, and a structure this generator does not recognise is an error.

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] logic.tcl]
source [file join [file dirname [info script]] modelmeas.tcl]

namespace eval modeldeck {
    variable fref 250e6
    variable t0 1e-9            ;# first REF rise, s
    variable trst_n 0.52e-9     ;# RSTN released (the loop bench's time)
    variable tmax 20p           ;# largest time step (see bench/model_loop.sp)
    # the quantiser's input nodes, most significant first: RT, theta_ref's integer (mod 64) and
    # fraction (16 bits), the DCO period (UQ10.10 ps)
    variable qnodes {}
    lappend qnodes QRT
    for {set i 5} {$i >= 0} {incr i -1} { lappend qnodes QN$i }
    for {set i 15} {$i >= 0} {incr i -1} { lappend qnodes QF$i }
    for {set i 19} {$i >= 0} {incr i -1} { lappend qnodes QT$i }
}

# ---------------------------------------------------------------- the digital part

# Logical lines of a SPICE file: end-of-line comments (" $ ...") cut, continuation lines joined;
# whole-line comments kept as they are.
proc modeldeck::spice_lines {text} {
    set out {}
    foreach l [split $text \n] {
        if {![string match {\**} $l]} { regsub {\s\$\s.*$} $l "" l }
        if {[string match +* $l] && [llength $out]} {
            lset out end "[lindex $out end] [string range $l 1 end]"
        } else {
            lappend out $l
        }
    }
    return $out
}

# spice/logic.sp turned into the subcircuit logic_model: the quantiser's nodes first on the port
# list and on the d_cosim instance's input list, their bridges added, the compiled model loaded.
# Returns {text ports params}: the new subcircuit's text, its ports and its parameters (dict).
proc modeldeck::logic_subckt {vvp} {
    variable qnodes
    set src [file join $spice::root spice logic.sp]
    set text [spice::slurp $src]
    if {$text eq ""} { error "modeldeck: no file $src" }
    set lines [modeldeck::spice_lines $text]
    # the d_cosim model and its instance
    set model ""
    foreach l $lines {
        if {[regexp -nocase {^\.model\s+(\S+)\s+d_cosim\s} $l -> model]} { break }
    }
    if {$model eq ""} { error "modeldeck: spice/logic.sp has no d_cosim model" }
    set out {}
    set ports {}; set params {}
    set nsub 0; set ninst 0; set nmodel 0
    set dq [lmap n $qnodes {string cat dq_ [string tolower $n]}]
    foreach l $lines {
        if {[regexp -nocase {^\.subckt\s+logic\s+(.*)$} $l -> rest]} {
            foreach w [regsub -all {\s*=\s*} $rest =] {
                if {[regexp {^([^=]+)=(.*)$} $w -> k v]} { dict set params $k $v } else { lappend ports $w }
            }
            set pl {}
            dict for {k v} $params { lappend pl $k=$v }
            set l ".subckt logic_model [join $qnodes] [join $ports] [join $pl]"
            incr nsub
        } elseif {[regexp -nocase "^\\.model\\s+$model\\s" $l]} {
            if {![regsub {sim_args\s*=\s*\[\s*"[^"]*"} $l "sim_args=\[\"$vvp\"" l]} {
                error "modeldeck: the d_cosim model of spice/logic.sp has no sim_args with a file"
            }
            incr nmodel
        } elseif {[regexp -nocase "^(a\\S*)\\s*\\\[(\[^\\\]\]*)\\\]\\s*\\\[(\[^\\\]\]*)\\\]\\s*$model\\s*\$" $l -> name ins outs]} {
            set l "$name \[ [join $dq] $ins \] \[ $outs \] $model"
            incr ninst
        } elseif {[regexp -nocase {^\.ends} $l]} {
            lappend out "* the model's TDC quantiser inputs: analog to logic, threshold vdd/2, 1 ps"
            lappend out ".model model_q_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)"
            lappend out "amodel_q \[ [join $qnodes] \] \[ [join $dq] \] model_q_in"
        }
        lappend out $l
    }
    if {$nsub != 1 || $nmodel != 1 || $ninst != 1} {
        error "modeldeck: spice/logic.sp: found $nsub .subckt logic, $nmodel d_cosim model, $ninst instance of it (one each expected)"
    }
    return [list [join $out \n] [concat $qnodes $ports] $params]
}

# Ports of a module as written in a SystemVerilog file: the text of its parameter list and of its
# port list, between the parentheses.
proc modeldeck::module_header {path name} {
    set text [spice::slurp $path]
    if {$text eq ""} { error "modeldeck: no file $path" }
    # comments out first: they may hold parentheses
    regsub -all {//[^\n]*} $text "" text
    regsub -all {/\*.*?\*/} $text "" text
    if {![regexp -indices "module\\s+$name\\s*" $text m]} { error "modeldeck: no module $name in $path" }
    set i [expr {[lindex $m 1] + 1}]
    set params ""
    if {[string index $text $i] eq "#"} {
        set a [string first ( $text $i]
        set b [modeldeck::close_paren $text $a]
        set params [string range $text [expr {$a + 1}] [expr {$b - 1}]]
        set i [expr {$b + 1}]
    }
    set a [string first ( $text $i]
    set b [modeldeck::close_paren $text $a]
    return [list $params [string range $text [expr {$a + 1}] [expr {$b - 1}]]]
}

proc modeldeck::close_paren {text a} {
    set depth 0
    for {set i $a} {$i < [string length $text]} {incr i} {
        switch -- [string index $text $i] {
            ( { incr depth }
            ) { incr depth -1; if {$depth == 0} { return $i } }
        }
    }
    error "modeldeck: unbalanced parentheses"
}

# Does the logic's top (rtl/iwagro_logic.sv) have a port of this name?
proc modeldeck::logic_has_port {name} {
    lassign [modeldeck::module_header [file join $spice::root rtl iwagro_logic.sv] iwagro_logic] - ports
    return [regexp "\\m$name\\M" $ports]
}

# The generated top: the logic's wrapper and the quantiser, with the fit.
proc modeldeck::top_sv {fit} {
    lassign [modeldeck::module_header [file join $spice::root rtl cosim iwagro_cosim.sv] iwagro_cosim] params ports
    set trst [expr {[modeldeck::logic_has_port TRST] ? "u_cosim.u_logic.TRST" : "!u_cosim.u_logic.RSTN"}]
    set calw [expr {[modeldeck::logic_has_port CALW] ? "u_cosim.u_logic.CALW" : "1'b0"}]
    set f {}
    foreach {k p} {step_ps STEP_PS offset_ps OFFSET_PS c2 C2 w0_ps W0_PS} {
        lappend f ".$p\([format %.10g [dict get $fit $k]]\)"
    }
    return [string map [list @PARAMS@ [string trim $params] @PORTS@ [string trim $ports] \
        @TRST@ $trst @CALW@ $calw @FIT@ [join $f {, }]] {// iwagro_model_top: generated by scripts/lib/modeldeck.tcl for one run of the behavioural model; not a
// source file. The logic's d_cosim wrapper (rtl/cosim/iwagro_cosim.sv) with the TDC quantiser
// (model/tdcq.sv): the quantiser's inputs come first, then the wrapper's own ports, copied.
`timescale 1ns / 1fs

module iwagro_model_top #(
    @PARAMS@
) (
    input  logic [22:0] dq_a,      // {RT, theta_ref mod 64 [5:0], theta_ref's fraction UQ0.16}
    input  logic [19:0] dq_b,      // DCO period, UQ10.10 ps
    @PORTS@
);
    logic [30:0] q_p;
    logic [2:0]  q_ca, q_cb;
    logic [5:0]  q_cnt;

    iwagro_cosim u_cosim (.*);

    tdcq #(@FIT@) u_tdcq (
        .RT(dq_a[22]), .REF(u_cosim.u_logic.REF), .TRST(@TRST@), .CAL(u_cosim.u_logic.CAL),
        .CALW(@CALW@), .FRAC(dq_a[15:0]), .NREF(dq_a[21:16]), .TDCO(dq_b),
        .P(q_p), .CA(q_ca), .CB(q_cb), .CNT(q_cnt));

    // the logic reads the quantiser, not the (unconnected) analog nodes of its wrapper
    initial begin
        force u_cosim.u_logic.P   = q_p;
        force u_cosim.u_logic.CA  = q_ca;
        force u_cosim.u_logic.CB  = q_cb;
        force u_cosim.u_logic.CNT = q_cnt;
    end

    // lock detection and loss of lock, for the bench
    always @(u_cosim.u_logic.LOCK) $display("model_lock %.4f %0d", $realtime, u_cosim.u_logic.LOCK);
    always @(u_cosim.u_logic.LOL)  $display("model_lol %.4f %0d", $realtime, u_cosim.u_logic.LOL);

    // the logic's own calibration, when its gain normalisation has finished (full lock sequence):
    // time, band chosen, K_TDC calibrated at mid fine and scaled to the target (UQ8.6), the KNORM
    // the loop uses and the one measured (UQ10.4), the fine code it starts from
    always @(posedge u_cosim.u_logic.u_kdco.done)
        $display("model_kdco %.4f %0d %0d %0d %0d %0d %0d", $realtime, u_cosim.u_logic.BAND,
                 u_cosim.u_logic.u_kdco.ktdc_cal, u_cosim.u_logic.u_kdco.ktdc_tgt,
                 u_cosim.u_logic.u_kdco.KNORM, u_cosim.u_logic.u_kdco.knorm_meas,
                 u_cosim.u_logic.u_kdco.fine_base);
endmodule
}]
}

# Build the digital part into DIR: iwagro_model_top.sv, iwagro_model.vvp, logic_model.sp.
# Returns {subckt_path ports params}.
proc modeldeck::build {dir fit} {
    file mkdir $dir
    set top [file join $dir iwagro_model_top.sv]
    set f [open $top w]; puts -nonewline $f [modeldeck::top_sv $fit]; close $f
    set files [concat [logic::sources] [list [file join $spice::root rtl cosim iwagro_cosim.sv] \
        [file join $spice::root model tdcq.sv] $top]]
    logic::compile [file join $dir iwagro_model.vvp] iwagro_model_top $files {IWAGRO_TRACE TDCQ_TRACE}
    lassign [modeldeck::logic_subckt iwagro_model.vvp] text ports params
    set sp [file join $dir logic_model.sp]
    set f [open $sp w]
    puts $f "* logic_model: generated by scripts/lib/modeldeck.tcl from spice/logic.sp for one run of the"
    puts $f "* behavioural model (the quantiser's inputs added); not a source file."
    puts -nonewline $f $text
    close $f
    return [list $sp $ports $params]
}

# ---------------------------------------------------------------- the analog part

# REF's rising edges (s): cycle k at t0 + k/fref + phi(k), phi a list of offsets (s) or empty.
proc modeldeck::ref_edges {ncyc phi} {
    variable fref; variable t0
    set out {}
    for {set k 0} {$k < $ncyc} {incr k} {
        set d [expr {$k < [llength $phi] ? [lindex $phi $k] : 0.0}]
        lappend out [expr {$t0 + $k / $fref + $d}]
    }
    return $out
}

# PWL text of REF (0 to vdd, 2 ps ramps centred on each edge, high for half a period), of the
# cycle parity GE (0 to 1: 1 from an even cycle's rise to the next rise, same ramps) and of HV
# (0 to 1: 0 from 3 ps before to 4 ps after each rise, while the held phase passes from one
# integrator to the other, 1 ps ramps).
proc modeldeck::ref_pwl {edges vdd} {
    variable fref
    set ref [list 0 0]
    set ge [list 0 0]
    set hv [list 0 1]
    set k 0
    foreach t $edges {
        set a [expr {$t - 1e-12}]; set b [expr {$t + 1e-12}]
        set fa [expr {$t + 0.5 / $fref - 1e-12}]; set fb [expr {$fa + 2e-12}]
        lappend ref [format %.6e $a] 0 [format %.6e $b] $vdd [format %.6e $fa] $vdd [format %.6e $fb] 0
        set from [expr {$k % 2 ? 1 : 0}]
        lappend ge [format %.6e $a] $from [format %.6e $b] [expr {1 - $from}]
        lappend hv [format %.6e [expr {$t - 4e-12}]] 1 [format %.6e [expr {$t - 3e-12}]] 0 \
                   [format %.6e [expr {$t + 4e-12}]] 0 [format %.6e [expr {$t + 5e-12}]] 1
        incr k
    }
    return [list [join $ref] [join $ge] [join $hv]]
}

# Bit k of the value on node x, as a logic level (no brace expression inside: a brace value is
# pasted into a B-source line as text, docs/notes/logic-behav-brace-expansion.md).
proc modeldeck::bit_line {name node k vdd} {
    set a [expr {double(1 << $k)}]
    set b [expr {double(1 << ($k + 1))}]
    return "B$name $name 0 V=$vdd*(floor(v($node)/$a)-2*floor(v($node)/$b))"
}

# The whole deck. opts (dict): fcw, ncyc, phi (REF offsets a cycle, s), presets (dict of the logic
# subcircuit's parameters), dco (the model DCO dict), vdd, tag, and optionally vdco: the DCO's
# supply as PWL pairs {t_s v ...} (default: vdd throughout; the logic's levels stay at vdd).
# Returns the deck's path.
proc modeldeck::deck {dir opts} {
    variable tmax; variable trst_n; variable fref
    set vdd [dict get $opts vdd]
    set dco [dict get $opts dco]
    lassign [dict get $opts logic] sp ports params
    set ncyc [dict get $opts ncyc]
    set edges [modeldeck::ref_edges $ncyc [expr {[dict exists $opts phi] ? [dict get $opts phi] : {}}]]
    lassign [modeldeck::ref_pwl $edges $vdd] refpwl gepwl hvpwl
    set tstop [expr {[lindex $edges end] + 1.0 / $fref}]
    # the DCO model's parameters
    set dp [list vdd0=[dict get $dco vdd0] nfine=[dict get $dco nfine] nth=[dict get $dco nth] \
                tf_lsb=[format %.6e [dict get $dco tf_lsb]] tf_unit=[format %.6e [dict get $dco tf_unit]] \
                kvdd=[format %.6e [dict get $dco kvdd]]]
    set b 0
    foreach t [dict get $dco table] { lappend dp [format "tb%02d=%.6e" $b $t]; incr b }
    if {[dict exists $dco gscale]} {
        set b 0
        foreach g [dict get $dco gscale] { lappend dp [format "gs%02d=%.6f" $b $g]; incr b }
    }
    set fine {}
    for {set i 8} {$i >= 0} {incr i -1} { lappend fine [expr {$i < [dict get $dco nfine] ? "FINE$i" : "0"}] }
    # the DCO's supply
    if {[dict exists $opts vdco]} {
        set pw [dict get $opts vdco]
        if {[llength $pw] < 2 || [llength $pw] % 2} { error "modeldeck: the DCO supply's PWL needs pairs of time and voltage" }
        set tp -1.0
        foreach {t v} $pw {
            if {![string is double -strict $t] || ![string is double -strict $v]} { error "modeldeck: the DCO supply's PWL holds '$t $v', not numbers" }
            if {$t <= $tp} { error "modeldeck: the DCO supply's PWL times do not rise ($t after $tp)" }
            set tp $t
        }
        set vdco "PWL([join [lmap x $pw {format %.6g $x}]])"
    } else {
        set vdco "{vdd}"
    }
    # bits to the quantiser
    set bits {}
    for {set k 5} {$k >= 0} {incr k -1} { lappend bits [modeldeck::bit_line QN$k nr $k $vdd] }
    for {set k 15} {$k >= 0} {incr k -1} { lappend bits [modeldeck::bit_line QF$k fr $k $vdd] }
    for {set k 19} {$k >= 0} {incr k -1} { lappend bits [modeldeck::bit_line QT$k tq $k $vdd] }
    # the logic's instance: quantiser nodes, then the logic's ports by name
    set nodes {}
    foreach p $ports {
        switch -regexp -- $p {
            {^VDD$}                    { lappend nodes vdd }
            {^VSS$}                    { lappend nodes 0 }
            {^(CNT[0-9]|P[0-9]+|CA[0-2]|CB[0-2])$} { lappend nodes 0 }
            default                    { lappend nodes $p }
        }
    }
    set inst "Xlogic [join $nodes] logic_model"
    dict for {k v} [dict get $opts presets] {
        if {![dict exists $params $k]} { error "modeldeck: the logic's subcircuit has no parameter $k (it has: [dict keys $params])" }
        append inst " $k=$v"
    }
    set tpl [spice::slurp [file join $spice::root bench model_loop.sp]]
    if {$tpl eq ""} { error "modeldeck: no template bench/model_loop.sp" }
    set text [string map [list \
        @TITLE@ "[dict get $opts tag]: FCW [dict get $opts fcw], $ncyc reference cycles" \
        @VDD@ $vdd @OSDI@ [file join $spice::root build model iwagro_dco.osdi] \
        @LOGIC@ $sp @DCOPARAMS@ [join $dp " "] @FINE@ [join $fine] \
        @REF@ $refpwl @GE@ $gepwl @HV@ $hvpwl @RSTN@ [format %.4e $trst_n] @BITS@ [join $bits \n] \
        @LOGICINST@ $inst @TMAX@ $tmax @TSTOP@ [format %.6e $tstop] @VDCO@ $vdco] $tpl]
    if {[regexp {@[A-Z]+@} $text m]} { error "modeldeck: $m left unfilled in the deck" }
    set path [file join $dir [dict get $opts tag].sp]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

# ---------------------------------------------------------------- reading a run

# The quantiser's trace: a list of dicts t_ns nref frac t_ps w_ps adv u cal, one a conversion.
proc modeldeck::qtrace {log} {
    set rows {}
    foreach line [split $log \n] {
        if {![regexp {tdcq_trace\s+(.*)$} $line -> rest]} { continue }
        set w [string trim $rest]
        if {[llength $w] != 8} { error "modeldeck: quantiser trace line does not parse: $line" }
        foreach v $w { if {![string is double -strict $v]} { error "modeldeck: quantiser trace line does not parse: $line" } }
        lassign $w t n fr tp wp adv u cal
        lappend rows [dict create t_ns $t nref $n frac $fr t_ps $tp w_ps $wp adv $adv u $u cal $cal]
    }
    if {![llength $rows]} { error "modeldeck: no quantiser trace in the log" }
    return $rows
}

# LOCK and LOL events: a list {t_ns name level}.
proc modeldeck::events {log} {
    set out {}
    foreach line [split $log \n] {
        if {[regexp {model_(lock|lol)\s+(\S+)\s+(\S+)} $line -> n t v]} { lappend out [list $t $n $v] }
    }
    return $out
}

# The logic's own calibration lines (model_kdco), one each time its gain normalisation finished:
# a list of dicts t_ns band ktdc_cal ktdc_tgt (GRO steps a DCO period) knorm knorm_meas (fine
# codes per unit of frequency ratio) fine_base.
proc modeldeck::kdco_lines {log} {
    set out {}
    foreach line [split $log \n] {
        if {![regexp {model_kdco\s+(.*)$} $line -> rest]} { continue }
        set w [string trim $rest]
        if {[llength $w] != 7} { error "modeldeck: calibration line does not parse: $line" }
        foreach v $w { if {![string is double -strict $v]} { error "modeldeck: calibration line does not parse: $line" } }
        lassign $w t b kc kt kn km fb
        lappend out [dict create t_ns $t band $b ktdc_cal [expr {$kc / 64.0}] ktdc_tgt [expr {$kt / 64.0}] \
                         knorm [expr {$kn / 16.0}] knorm_meas [expr {$km / 16.0}] fine_base $fb]
    }
    return $out
}

# The DCO phase at each REF edge, unwrapped: from the quantiser's trace (theta_ref mod 64),
# assigned to reference cycles by time, consecutive cycles FCW DCO periods apart to within +-32.
# Returns a dict cycle -> theta (periods, from an arbitrary origin).
proc modeldeck::theta_ref {rows fcw} {
    variable t0; variable fref
    set out {}
    set prev ""
    foreach r $rows {
        set k [expr {int(floor(([dict get $r t_ns] * 1e-9 - $t0) * $fref + 0.25))}]
        set th [expr {[dict get $r nref] + [dict get $r frac]}]
        if {$prev ne ""} {
            lassign $prev kp thp up
            set d [expr {$th - fmod($thp, 64.0)}]
            set steps [expr {$k - $kp}]
            set d [expr {$d - 64.0 * round(($d - $fcw * $steps) / 64.0)}]
            set th [expr {$thp + $d}]
        }
        dict set out $k $th
        set prev [list $k $th 0]
    }
    return $out
}
