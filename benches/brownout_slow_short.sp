brownout_slow_short: VREF after supply dips with 10 us edges, held 2 us
* =============================================================================
* brownout_slow_short.sp  Supply dips with 10 us edges, held 2 us
* =============================================================================
.control
let edge = 10u
let hold = 2u
.endc
.include brownout.inc
.end
