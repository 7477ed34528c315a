* synthetic channel that ngspice cannot read
.subckt smoothread vdd vss
bout out vss v = (((
.ends smoothread
