# ------------------------------------------------------------------------------
# access.tcl : pin access of one placed row
# ------------------------------------------------------------------------------

# inputs from cotune.access
read_lef $::env(ACCESS_TECH_LEF)
foreach path $::env(ACCESS_LEFS) {
    read_lef $path
}
read_def $::env(ACCESS_DEF)

# tracks of the rule table, as layer x_offset x_pitch y_offset y_pitch
foreach {layer x_offset x_pitch y_offset y_pitch} $::env(ACCESS_TRACKS) {
    make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch \
        -y_offset $y_offset -y_pitch $y_pitch
}

# li1 is reached from met1 and carries no route
set_routing_layers -signal met1-met4
pin_access

write_db $::env(ACCESS_ODB)
