source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval ecg {}

# WAVE TABLE
# The P, Q, R, S and T events of McSharry, Clifford, Tarassenko and Smith, "A dynamical model
# for generating synthetic electrocardiogram signals" (IEEE Transactions on Biomedical
# Engineering, 2003), table 1: angle theta in radians, amplitude a and width b.
set ecg::pi [expr {acos(-1.0)}]
set ecg::waves [list \
    P [expr {-$ecg::pi / 3.0}]  1.2  0.25 \
    Q [expr {-$ecg::pi / 12.0}] -5.0 0.1 \
    R 0.0                       30.0 0.1 \
    S [expr {$ecg::pi / 12.0}]  -7.5 0.1 \
    T [expr {$ecg::pi / 2.0}]   0.75 0.4]

# The paper gives the baseline wander as 0.15 mV, which is after scaling. Raw z spans about
# 0.05, so the wander is set to 0.005 in z units.
set ecg::wander 0.005     ;# baseline wander amplitude
set ecg::wanderHz 0.25    ;# respiration
set ecg::maxStep 0.5e-3   ;# RK4 step limit

# MODEL
# Derivatives of the limit cycle (x, y) and the ECG z at time t, with omega in rad/s.
proc ecg::slope {t x y z omega} {
    variable waves
    variable pi
    variable wander
    variable wanderHz
    set alpha [expr {1.0 - sqrt($x * $x + $y * $y)}]
    set theta [expr {atan2($y, $x)}]
    set pull 0.0
    foreach {name angle amplitude width} $waves {
        set offset [expr {fmod($theta - $angle + 3.0 * $pi, 2.0 * $pi) - $pi}]
        set pull [expr {$pull + $amplitude * $offset * exp(-$offset * $offset / (2.0 * $width * $width))}]
    }
    set baseline [expr {$wander * sin(2.0 * $pi * $wanderHz * $t)}]
    list [expr {$alpha * $x - $omega * $y}] [expr {$alpha * $y + $omega * $x}] \
        [expr {-$pull - ($z - $baseline)}]
}

# One fixed RK4 step of length h.
proc ecg::step {t state h omega} {
    lassign $state x y z
    set half [expr {$h / 2.0}]
    set k1 [ecg::slope $t $x $y $z $omega]
    set k2 [ecg::slope [expr {$t + $half}] {*}[lmap v $state d $k1 {expr {$v + $half * $d}}] $omega]
    set k3 [ecg::slope [expr {$t + $half}] {*}[lmap v $state d $k2 {expr {$v + $half * $d}}] $omega]
    set k4 [ecg::slope [expr {$t + $h}] {*}[lmap v $state d $k3 {expr {$v + $h * $d}}] $omega]
    lmap v $state d1 $k1 d2 $k2 d3 $k3 d4 $k4 {
        expr {$v + $h / 6.0 * ($d1 + 2.0 * $d2 + 2.0 * $d3 + $d4)}
    }
}

# Samples {t z} from 0 to seconds inclusive at a fixed heart rate. The cycle starts at
# theta = pi, between T and P, so the record opens on the baseline and the first R
# peak falls half an RR interval in. Noise and RR variability are left out, so the same
# arguments always give the same record.
proc ecg::simulate {seconds rate bpm} {
    variable pi
    variable maxStep
    set omega [expr {2.0 * $pi * $bpm / 60.0}]
    set count [expr {int(round($seconds * $rate))}]
    set interval [expr {1.0 / $rate}]
    set substeps [expr {max(1, int(ceil($interval / $maxStep - 1e-9)))}]
    set h [expr {$interval / $substeps}]
    set state {-1.0 0.0 0.0}
    set samples [list [list 0.0 0.0]]
    for {set i 1} {$i <= $count} {incr i} {
        for {set j 0} {$j < $substeps} {incr j} {
            set t [expr {($i - 1) * $interval + $j * $h}]
            set state [ecg::step $t $state $h $omega]
        }
        lappend samples [list [expr {$i * $interval}] [lindex $state 2]]
    }
    return $samples
}

# SCALING TO VIN
# z is stretched to span -0.4 to 1.2 mV over the record, a common lead II range. A gain of
# 200 and an offset of 0.18 V then put the lowest point (an S wave) at 0.10 V and the highest
# (an R peak) at 0.42 V. The baseline sits near 0.19 V, between levels 1 and 2, and the
# wander moves it by about 20 mV either way, so the smallest R peaks stay below level 7.
proc ecg::vin {samples} {
    set values [lmap sample $samples {lindex $sample 1}]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high <= $low} {
        error "ecg: the record is flat"
    }
    lmap sample $samples {
        lassign $sample t z
        set mv [expr {-0.4 + 1.6 * ($z - $low) / ($high - $low)}]
        list $t [expr {0.18 + 0.2 * $mv}]
    }
}

proc ecg::text {samples} {
    set lines {}
    foreach sample $samples {
        lappend lines [format "%.6f %.6f" {*}$sample]
    }
    return [join $lines "\n"]
}

# COMMAND LINE
proc ecg::main {arguments} {
    lassign [waves::options $arguments 0 {seconds rate bpm out}] files options
    set seconds [waves::number $options seconds]
    set rate [waves::number $options rate]
    set bpm [waves::number $options bpm]
    set out [dict get $options out]
    if {$seconds <= 0 || $seconds > 600} {
        error "usage: -seconds must lie above 0 and at most 600, not $seconds"
    }
    # The R wave is about 25 ms wide, so fewer than 250 samples per second would clip its peak.
    if {$rate < 250 || $rate > 100000} {
        error "usage: -rate must lie between 250 and 100000 samples per second, not $rate"
    }
    if {$bpm < 30 || $bpm > 200} {
        error "usage: -bpm must lie between 30 and 200, not $bpm"
    }
    if {$out eq ""} {
        error "usage: -out needs a file name"
    }

    set samples [ecg::vin [ecg::simulate $seconds $rate $bpm]]
    set handle [open $out w]
    puts $handle "# generated by: tclsh scripts/ecg.tcl -seconds $seconds -rate $rate -bpm $bpm -out $out"
    puts $handle [ecg::text $samples]
    close $handle
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waves::run ecg::main $::argv
}
