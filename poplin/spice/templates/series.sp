* ${title}
.include "${model_card}"
.include "${netlist}"
.temp ${temperature}
.options ${options}
${state}
* CELL AND SUPPLIES
xdut ${instance}
vvdd vdd 0 ${vdd}
vvss vss 0 0

* INPUTS
${sources}

* SERIES CAPACITOR
* The capacitor sits in the source's ground return, so its node stays within a few
* millivolts of ground and its voltage step is read to the absolute tolerance.
* The resistor carries the pin's leakage at the operating point (time constant ${series_tau}).
${drive}
cseries ret 0 ${series_c}
rseries ret 0 ${series_r}

* LOADS
${loads}

.control
${search}
${points}
.endc
.end
