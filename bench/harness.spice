* shared testbench harness: the macro and the host on their own supplies
vdd vdd 0 {vdd}
vref vref 0 {vdd}
.include macro_pins.spice
