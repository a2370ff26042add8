brownout_fast_long: VREF after supply dips with 1 us edges, held 100 us
* =============================================================================
* brownout_fast_long.sp  Supply dips with 1 us edges, held 100 us
* =============================================================================
.control
let edge = 1u
let hold = 100u
.endc
.include brownout.inc
.end
