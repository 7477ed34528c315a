* ----------------------------------------------------------------------
* settle_cases.inc  -  two held steps, the worse settling time
* ----------------------------------------------------------------------
* Control lines only, on the current transient. Beside settle_node, each
* case sets its start, window end and target as settle_first_* and
* settle_second_* vectors.
set settle_cases_node = $settle_node

* window ends, 1 mV over the last 2 us
let settle_before_first  = settle_first_start - 2u
let settle_last_first    = settle_first_end - 2u
let settle_before_second = settle_second_start - 2u
let settle_last_second   = settle_second_end - 2u
meas tran settle_move_before_first pp v($settle_cases_node) from=$&settle_before_first to=$&settle_first_start
meas tran settle_move_first pp v($settle_cases_node) from=$&settle_last_first to=$&settle_first_end
meas tran settle_move_before_second pp v($settle_cases_node) from=$&settle_before_second to=$&settle_second_start
meas tran settle_move_second pp v($settle_cases_node) from=$&settle_last_second to=$&settle_second_end
compose settle_moves values $&settle_move_before_first $&settle_move_first $&settle_move_before_second $&settle_move_second
let settle_move_mv = 1e3*vecmax(settle_moves)

* windows inside the run
* A movement measured past the last time point reads 0 rather than
* failing, so a run too short for both windows is never judged settled.
* The 1 ns covers a last time point a rounding error short of its stop.
let settle_run_end = vecmax(time) + 1n
let settle_inside = (settle_run_end ge settle_first_end)*(settle_run_end ge settle_second_end)
if settle_inside lt 1
  echo "settle_cases: a window ends after the transient"
end
let settle_settled = (settle_move_mv lt 1)*settle_inside

* first case
* settle.inc looks for the last excursion up to the end of the run, so
* each trace is held at its target once its window ends.
let settle_first_trace = v($settle_cases_node)*(time le settle_first_end) + settle_first_target*(time gt settle_first_end)
set settle_node = settle_first_trace
let settle_start = settle_first_start
let settle_target = settle_first_target
.include settle.inc
let settle_first_us = settle_us

* second case
let settle_second_trace = v($settle_cases_node)*(time le settle_second_end) + settle_second_target*(time gt settle_second_end)
set settle_node = settle_second_trace
let settle_start = settle_second_start
let settle_target = settle_second_target
.include settle.inc
let settle_second_us = settle_us

* worse of the two
set settle_node = $settle_cases_node
let settle_us = settle_first_us
if settle_second_us gt settle_first_us
  let settle_us = settle_second_us
end
