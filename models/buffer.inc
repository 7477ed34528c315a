* ----------------------------------------------------------------------
* buffer.inc  -  the output buffer alone into 2 pF
* ----------------------------------------------------------------------
vdd    vdd  0  {vdd}
xbias  vdd 0 vdd buffer_ib vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd sr_bias

* Source of about 1 kOhm with 10 ns edges. The step of 2.4 V about VREF
* rises at 1 us and falls at 4 us, far past the linear range, so the
* buffer slews.
vsource  buffer_src  0          dc {vref} ac 0 pulse({vref-1.2} {vref+1.2} 1u 10n 10n 3u 10u)
xsource  buffer_src  buffer_in  0  rppd  w=1u  l=4u
xbuffer  vdd 0 buffer_in buffer_out buffer_out buffer_ib vdd sr_buffer
xadc     buffer_out  0          cap_cmim  w=36.5u  l=36.5u
