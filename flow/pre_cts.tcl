# The tree builder skips a clock net that already holds a buffer, and the port buffer on ck_word is
# one, so it is taken out and the port hangs on the word clock's tree.
remove_buffers [get_cells -of_objects [get_pins -of_objects [get_nets ck_word] -filter "direction == output"]]

# The tree builder clones clock inverters next to their loads, and crashes when it takes away the
# gate that the word clock is created on, so that gate is kept.
foreach source [get_property [get_clocks ck_word] sources] {
  set_dont_touch [get_cells -of_objects $source]
}
