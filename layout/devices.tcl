# ----------------------------------------------------------------------
# devices.tcl  one kit device drawn flat into its own GDS
# ----------------------------------------------------------------------

# The kit's draw procedures paint into the edit cell, so every device
# becomes one flat cell under the name asked for.
proc draw_device {name type params path} {
    cellname create $name
    load $name
    box values 0 0 0 0
    set merged [dict merge [sky130::${type}_defaults] $params]
    set checked [sky130::${type}_check $merged]
    sky130::${type}_draw $checked
    gds write $path
}
