name = "fk_latch_1"
function = "switch latch for bench tests"
counterpart = "fk_latch_2"
site = "unithd"

[pins]
D = "input"
GATE = "input"
Q = "output"

[latch]
state = ["IQ", "IQ_N"]
enable = "GATE"
data_in = "D"

[latch.nodes]
M = "IQ"
MB = "IQ_N"

[outputs.Q]
function = "IQ"
