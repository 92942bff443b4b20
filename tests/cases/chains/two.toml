# A two-chain list for the reader's tests.

[[chain]]
name = "tt_01"
corner = "tt"
input_slew_ps = 21.6
ci = true

[[chain.stage]]
cell = "NAND3xp33_ASAP7_75t_R"
pin = "A"
output = "Y"
side = { B = 1, C = 1 }
load_ff = 0.0
[[chain.stage.receiver]]
cell = "NAND3xp33_ASAP7_75t_R"
pin = "A"
side = { B = 0, C = 1 }
state = "holding"
[[chain.stage.receiver]]
cell = "NAND3xp33_ASAP7_75t_R"
pin = "B"
side = { A = 1, C = 1 }
state = "switching"

[[chain.stage]]
cell = "BUFx8_ASAP7_75t_R"
pin = "A"
output = "Y"
side = {}
load_ff = 3.6

[[chain]]
name = "ff_01"
corner = "ff"
input_slew_ps = 5.0

[[chain.stage]]
cell = "XOR2xp5_ASAP7_75t_R"
pin = "B"
output = "Y"
side = { A = 1 }
load_ff = 1.44
kit_extrapolated = true
