# The tree builder clones clock inverters next to their loads, and crashes when it takes away the
# gate that the word clock is created on, so that gate is kept.
foreach source [get_property [get_clocks ck_word] sources] {
  set_dont_touch [get_cells -of_objects $source]
}
