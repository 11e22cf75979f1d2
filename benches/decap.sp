decap_2h rail capacitance and leakage at vdd
.param freq=1meg
xdut vgnd vgnd vpwr vpwr decap_2h
vsupply vpwr vgnd dc {vdd} ac 1
vground vgnd 0 0
vfreq freq 0 {freq}
.control
op
let freq = v(freq)
let leak_na = abs(i(vsupply)) * 1e9
echo leak_na = $&leak_na
ac lin 1 $&freq $&freq
let cap_ff = -imag(i(vsupply)) / (2 * pi * real(frequency)) * 1e15
echo cap_ff = $&cap_ff
.endc
.end
