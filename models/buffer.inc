* ----------------------------------------------------------------------
* buffer.inc  -  the output buffer alone into 2 pF
* ----------------------------------------------------------------------
vdd    vdd  0  {vdd}
xbias  vdd 0 vdd buffer_ib vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd sr_bias

* Source of about 1 kOhm with 10 ns edges. The step of 2.4 V about VREF
* rises at 1 us and falls at 4 us, far past the linear range, so the
* buffer slews. The transient starts at VREF, where the operating point
* was solved, and moves to the step's low level by 0.2 us, because an
* operating point taken at that level came only by ngspice's transient
* fallback.
vsource  buffer_src  0          dc {vref} ac 0 pwl(0 {vref} 0.2u {vref-1.2} 1u {vref-1.2} 1.01u {vref+1.2} 4.01u {vref+1.2} 4.02u {vref-1.2})
xsource  buffer_src  buffer_in  0  rppd  w=1u  l=4u
xbuffer  vdd 0 buffer_in buffer_out buffer_out buffer_ib vdd sr_buffer
xadc     buffer_out  0          cap_cmim  w=36.5u  l=36.5u
