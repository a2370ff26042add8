brownout_slow_long: VREF after supply dips with 10 us edges, held 100 us
* =============================================================================
* brownout_slow_long.sp  Supply dips with 10 us edges, held 100 us
* =============================================================================
.control
let edge = 10u
let hold = 100u
.endc
.include brownout.inc
.end
