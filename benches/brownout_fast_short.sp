brownout_fast_short: VREF after supply dips with 1 us edges, held 2 us
* =============================================================================
* brownout_fast_short.sp  Supply dips with 1 us edges, held 2 us
* =============================================================================
.control
let edge = 1u
let hold = 2u
.endc
.include brownout.inc
.end
