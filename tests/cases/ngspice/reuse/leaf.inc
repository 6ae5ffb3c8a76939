* lower leg of the divider
.param lower = 10e-6
