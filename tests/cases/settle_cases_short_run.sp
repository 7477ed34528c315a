settle cases: a run that ends before the second window does
* ----------------------------------------------------------------------
* settle_cases_short_run.sp  -  the second window's end is never reached
* ----------------------------------------------------------------------
vstep  in   0  pwl(0 0.3 10u 0.3 10.001u 2.7 50u 2.7 50.001u 2.1)
rrc    in   out  2k
crc    out  0    1n

.control
tran 10n 80u 0 10n
meas tran out_first find v(out) at=50u
set settle_node = out
let settle_first_start   = 10u
let settle_first_end     = 50u
let settle_first_target  = out_first
let settle_second_start  = 50u
let settle_second_end    = 90u
* No value exists at 90 us, so the second target repeats the first.
let settle_second_target = out_first
.include ../../benches/settle_cases.inc
if settle_settled
  print settle_first_us settle_second_us settle_us
end
print settle_move_mv settle_settled
.endc
.end
