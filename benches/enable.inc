* ----------------------------------------------------------------------
* enable.inc  -  EN tied high through about 1 kOhm
* ----------------------------------------------------------------------
xren  vdd  en  0  rppd  w=1u  l=4u
