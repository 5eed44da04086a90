proc bus {name width} {
  set bits {}
  for {set bit 0} {$bit < $width} {incr bit} {
    lappend bits "$name\[$bit\]"
  }
  return $bits
}

# Analog side at the bottom, system side at the top. The left and right edges carry the via stacks from the
# Metal1 rails up to the ring, which a clock net with its wider spacing could not pass on Metal3.
set analog_pins [concat {clk_ref4 fb4 fbq above below above_inner below_inner early preset pump_en lock} \
  [bus band 5] [bus mon_code 6]]
set system_pins [concat {rst_n pclk psel penable pwrite pready} [bus paddr 4] [bus pwdata 32] [bus prdata 32]]
set_io_pin_constraint -region bottom:* -pin_names $analog_pins
set_io_pin_constraint -region top:* -pin_names $system_pins
