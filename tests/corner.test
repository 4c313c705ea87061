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

cleanupTests
