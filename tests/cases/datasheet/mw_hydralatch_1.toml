name = "mw_hydralatch_1"
function = "Hydra-DICE latch, transparent while GATE is high"
counterpart = "sky130_fd_sc_hd__dlxtp_1"
site = "mw_dbl"
compare_with = ["mw_dicelatch_1"]

[pins]
D = "input"
GATE = "input"
Q = "output"

[latch]
state = ["IQ", "IQ_N"]
enable = "GATE"
data_in = "D"

# the D-class nodes are written from DB, so they hold the complement of D
[latch.nodes]
N1 = "IQ"
N2 = "IQ_N"
N3 = "IQ"
N4 = "IQ_N"
N5 = "IQ_N"
N6 = "IQ"
N7 = "IQ_N"
N8 = "IQ"
N9 = "IQ"
N10 = "IQ_N"
N11 = "IQ"
N12 = "IQ_N"
N13 = "IQ_N"
N14 = "IQ"
N15 = "IQ_N"
N16 = "IQ"

[outputs.Q]
function = "IQ"
