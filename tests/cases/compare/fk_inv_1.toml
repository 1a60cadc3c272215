name = "fk_inv_1"
function = "switch inverter for bench tests"
counterpart = "fk_inv_2"
site = "unithd"

[pins]
A = "input"
Y = "output"

[outputs.Y]
function = "!A"
