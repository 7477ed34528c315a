settle cases: a 10 us time constant in 40 us windows
* ----------------------------------------------------------------------
* settle_cases_unsettled.sp  -  both windows end about 20 mV from rest
* ----------------------------------------------------------------------
vstep  in   0  pwl(0 0.3 10u 0.3 10.001u 2.7 50u 2.7 50.001u 0.3)
rrc    in   out  10k
crc    out  0    1n

.control
tran 10n 90u 0 10n
meas tran out_first find v(out) at=50u
meas tran out_second find v(out) at=90u
set settle_node = out
let settle_first_start   = 10u
let settle_first_end     = 50u
let settle_first_target  = out_first
let settle_second_start  = 50u
let settle_second_end    = 90u
let settle_second_target = out_second
.include ../../benches/settle_cases.inc
if settle_settled
  print settle_first_us settle_second_us settle_us
end
print settle_move_mv settle_settled
.endc
.end
