* regulated mode: reg held high, the pump skips cycles while the rail is high
.param regulated=1
