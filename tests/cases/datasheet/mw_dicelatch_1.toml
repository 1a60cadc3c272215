name = "mw_dicelatch_1"
function = "DICE latch, transparent while GATE is high"
counterpart = "sky130_fd_sc_hd__dlxtp_1"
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
N1 = "IQ_N"
N2 = "IQ"
N3 = "IQ_N"
N4 = "IQ"

[outputs.Q]
function = "IQ"
