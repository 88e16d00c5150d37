# OpenROAD pin access on a placement of library cells.
# Environment: TECH_LEF, LEFS (the site LEF first), DEF.
set_thread_count 1
read_lef $::env(TECH_LEF)
foreach lef $::env(LEFS) {
    read_lef $lef
}
read_def $::env(DEF)
source [file join [file dirname [info script]] tracks.tcl]

# DRT-0073 and DRT-0087 name what failed; after a failure no access point is kept.
if {[catch {pin_access} message]} {
    puts "pin_access: failed: $message"
} else {
    puts "pin_access: done"
}
foreach inst [[ord::get_db_block] getInsts] {
    foreach iterm [$inst getITerms] {
        if {[$iterm getNet] eq "NULL"} {
            continue
        }
        set count [llength [$iterm getPrefAccessPoints]]
        puts "access [$inst getName] [[$iterm getMTerm] getName] $count"
    }
}
exit
