kit = "asap7"
corners = ["tt", "ss", "ff"]
slews_ps = [5, 10, 20]
capacitance_slews_ps = [5, 7.5, 10]
load_steps = 3
default = ["NAND3xp33_ASAP7_75t_R"]
sample = ["NAND3xp33_ASAP7_75t_R", "BUFx8_ASAP7_75t_R"]

[cell.NAND3xp33]
family = "SIMPLE"
first_load_ff = 0.36
settle_ps_per_ff = 12.0
transition_ps_per_ff = 5.9
