# remove_buffers would join an input port straight to an output port, and write_cdl drops the assign that stands
# for such a join, so the routed SPICE netlist would leave the output undriven. A buffer between two ports stays.
foreach port [get_ports -filter "direction == output"] {
  foreach driver [get_pins -quiet -of_objects [get_nets [get_name $port]] -filter "direction == output"] {
    set cell [get_cells -of_objects $driver]
    if { ![get_property [get_lib_cells -of_objects $cell] is_buffer] } {
      continue
    }
    foreach input [get_pins -of_objects $cell -filter "direction == input"] {
      set net [get_nets -quiet -of_objects $input]
      if { [llength $net] && [llength [get_ports -quiet [get_name $net]]] } {
        set_dont_touch $cell
      }
    }
  }
}
