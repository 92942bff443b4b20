kit = "asap7"
corners = ["tt", "ss", "ff"]
slews_ps = [5, 10, 20]
capacitance_slews_ps = [5, 7.5, 10]
load_steps = 3
default = ["BUFx8_ASAP7_75t_R"]
sample = ["BUFx8_ASAP7_75t_R"]

[cell.BUFx8]
family = "INVBUF"
first_load_ff = 2.88
settle_ps_per_ff = 1.5
transition_ps_per_ff = 5.9
