settle case: the same step falling
* ----------------------------------------------------------------------
* settle_fall.sp  -  2.4 V falling step at 10 us through 2 us, 12.43 us to 0.2 %
* ----------------------------------------------------------------------
.param v_from=2.7 v_to=0.3
vstep  in   0  pwl(0 {v_from} 10u {v_from} 10.001u {v_to})
rrc    in   out  2k
crc    out  0    1n

.control
tran 10n 40u 0 10n
meas tran out_end find v(out) at=40u
set settle_node = out
let settle_start = 10u
let settle_target = out_end
.include ../../benches/settle.inc
print settle_us
.endc
.end
