package require tcltest 2.5
namespace import -force tcltest::*
package require cresmo

test corner-1 {process and conditions pick the nearest corner} -body {
    list [cresmo::corner_run ss 1.62 -40] [cresmo::corner_run ss 1.62 85] [cresmo::corner_run ss 1.7 70]
} -result {{ss_cold 1.62 -40} {ss_hot 1.62 85} {ss_hot 1.7 70}}

test corner-2 {a named corner keeps its conditions} -body {
    list [cresmo::corner_run tt] [cresmo::corner_run ff_hot] [cresmo::corner_run tt 1.9]
} -result {{tt 1.8 27} {ff_hot 1.98 85} {tt 1.9 27}}

test corner-3 {unknown corner stops} -body {
    cresmo::corner_run nokit
} -returnCodes error -result {unknown corner 'nokit'; use one of ff, ff_hot, ss, ss_cold, ss_hot, tt}

test corner-4 {supply below range stops} -body {
    cresmo::corner_run tt 1.5
} -returnCodes error -result {supply '1.5' is outside 1.62 to 1.98}

test corner-5 {supply above range stops} -body {
    cresmo::corner_run ff 2.0
} -returnCodes error -result {supply '2.0' is outside 1.62 to 1.98}

test corner-6 {garbled temperature stops} -body {
    cresmo::corner_run tt 1.8 cold
} -returnCodes error -result {temperature 'cold' is outside -40 to 85}

test corner-7 {the range ends are accepted} -body {
    list [cresmo::corner_run ss 1.62 -40] [cresmo::corner_run ff 1.98 85]
} -result {{ss_cold 1.62 -40} {ff_hot 1.98 85}}

test corner_options-1 {a temperature alone keeps the corner's supply} -body {
    cresmo::corner_options {corner=tt vdd= temp=85}
} -result {--corner tt --at vdd=1.8 --at temp=85}

test corner_options-2 {named words in any order} -body {
    cresmo::corner_options {temp=-40 vdd=1.62 corner=ss}
} -result {--corner ss_cold --at vdd=1.62 --at temp=-40}

test corner_options-3 {a bare word stops} -body {
    cresmo::corner_options {corner=tt 85}
} -returnCodes error -result {'85' is not NAME=VALUE}

test corner_options-4 {an unknown name stops} -body {
    cresmo::corner_options {corner=tt temperature=85}
} -returnCodes error -result {unknown argument 'temperature'; use corner, vdd, temp}

test corner_options-5 {no corner stops} -body {
    cresmo::corner_options {vdd=1.8}
} -returnCodes error -result {no corner given}

test corner_options-6 {a bad supply still stops} -body {
    cresmo::corner_options {corner=tt vdd=85}
} -returnCodes error -result {supply '85' is outside 1.62 to 1.98}

set cases [file join [file dirname [file normalize [info script]]] cases corners]

test read_corners-1 {corner tables in file order, keys in any order, other tables ignored} -body {
    cresmo::read_corners [file join $cases two.toml]
} -result {slow ss 1.6 -20 fast ff 2.0 100}

test read_corners-2 {a corner without a temperature stops} -body {
    cresmo::read_corners [file join $cases no_temp.toml]
} -returnCodes error -match glob -result {a corner of */no_temp.toml has no temp}

test read_corners-3 {a supply that is not a number stops} -body {
    cresmo::read_corners [file join $cases garbled_vdd.toml]
} -returnCodes error -match glob -result {corner vdd 'high' in */garbled_vdd.toml is not a number}

test read_corners-4 {a file without corners stops} -body {
    cresmo::read_corners [file join $cases none.toml]
} -returnCodes error -match glob -result {*none.toml has no corner}

test read_corners-5 {a missing file stops} -body {
    cresmo::read_corners [file join $cases missing.toml]
} -returnCodes error -match glob -result {couldn't open*}

test read_corners-6 {the locked corners are the ones the make targets offer} -body {
    cresmo::read_corners $cresmo::limits_path
} -result {tt tt 1.8 27 ss_cold ss 1.62 -40 ss_hot ss 1.62 85 ff_hot ff 1.98 85}

test corner-8 {a supply or temperature of NaN stops} -body {
    list [catch {cresmo::corner_run tt nan} first] $first [catch {cresmo::corner_run tt 1.8 NaN} second] $second
} -result {1 {supply 'nan' is outside 1.62 to 1.98} 1 {temperature 'NaN' is outside -40 to 85}}

test check_argument-1 {an amplitude in dBFS passes as given} -body {
    list [cresmo::check_argument amplitude -6] [cresmo::check_argument amplitude -120] [cresmo::check_argument amplitude -0.5]
} -result {-6 -120 -0.5}

test check_argument-2 {a garbled, non-negative or NaN amplitude stops} -body {
    set result {}
    foreach value {abc 0 3 nan -121 {}} {
        lappend result [catch {cresmo::check_argument amplitude $value}]
    }
    set result
} -result {1 1 1 1 1 1}

test check_argument-3 {a sample count of at least two passes} -body {
    list [cresmo::check_argument samples 2] [cresmo::check_argument samples 200]
} -result {2 200}

test check_argument-4 {a count below two, negative, fractional or garbled stops} -body {
    set result {}
    foreach value {0 1 -3 2.5 ten {}} {
        lappend result [catch {cresmo::check_argument samples $value}]
    }
    set result
} -result {1 1 1 1 1 1}

test check_argument-6 {a job count of one or more passes, zero or a word stops} -body {
    list [cresmo::check_argument jobs 1] [cresmo::check_argument jobs 8] \
        [catch {cresmo::check_argument jobs 0}] [catch {cresmo::check_argument jobs many}]
} -result {1 8 1 1}

test check_argument-5 {an unknown kind stops} -body {
    cresmo::check_argument nokit 3
} -returnCodes error -result {unknown argument kind 'nokit'}

cleanupTests
