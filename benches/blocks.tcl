lappend auto_path [file join [pwd] lib]
package require cresmo

proc fail {message} {
    puts stderr "blocks: $message"
    exit 1
}

if {[catch {cresmo::require_env SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} message]} {
    fail $message
}
if {[catch {
    cresmo::block_parameters $env(SIGNOFF_DIR) [pwd] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD)
} blocks]} {
    fail $blocks
}

# full precision, because a dac unit moves by about 2e-4 of its value between samples
dict for {name value} $blocks {
    cresmo::figure $name $value %.10g
}
dict for {deck seconds} $cresmo::deck_seconds {
    cresmo::figure [string map {blocks_ {}} $deck]_cpu_s $seconds %.1f
}
