* ${title}
.include "${model_card}"
.include "${netlist}"
.temp ${temperature}
.options ${options}
${state}
* CELL AND SUPPLIES
xdut ${instance}
vvdd vdd 0 ${vdd}
vvss vss 0 ${vss}

* INPUTS
${sources}

* LOADS
${loads}

.control
${search}
set wr_singlescale
${points}
.endc
.end
