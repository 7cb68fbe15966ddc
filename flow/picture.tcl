# Picture of the routed logic

foreach name {FLOW_RESULTS FLOW_PICTURE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
read_db $::env(FLOW_RESULTS)/6_final.odb

# Show cells and signal routing, without the supply straps and fill
proc save_picture {pixels} {
    set width [ord::dbu_to_microns [[[ord::get_db_block] getBBox] getDX]]
    gui::fit
    gui::set_display_controls "*" visible false
    gui::set_display_controls "Layers/*" visible true
    gui::set_display_controls "Nets/*" visible true
    gui::set_display_controls "Nets/Power" visible false
    gui::set_display_controls "Nets/Ground" visible false
    gui::set_display_controls "Instances/*" visible true
    gui::set_display_controls "Instances/Physical/Fill cell" visible false
    gui::set_display_controls "Shape Types/*" visible true
    gui::set_display_controls "Misc/Scale bar" visible true
    save_image -resolution [expr {$width / $pixels}] $::env(FLOW_PICTURE)
}

gui::show "save_picture 400" false
