* a header that loads no model library
.option seed=1
.temp 27
.param vdd=3.3
.param vref=1.5
