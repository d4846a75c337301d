* clamp mode: reg held low, the clamp burns the surplus
.param regulated=0
