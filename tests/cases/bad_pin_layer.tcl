# DELIBERATE TEST BUG: a pin declared on met3, a layer the generator does not draw pins on (refused)
# bad input: a manifest declaring a pin on a layer the generator
# does not draw pins on (li1 or met2 only); bad_pin_layer is a NAND2
declare_cell bad_pin_layer Y {!($A&&$B)} nand2_1 pin_layer {A met3}
