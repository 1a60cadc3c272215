name = "fk_keep_1"
function = "keeper for device-group tests"
counterpart = "fk_keep_2"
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
S = "IQ"
SB = "IQ_N"

[outputs.Q]
function = "IQ"
