ramp1ms: VREF over a 1 ms supply ramp, no load
* =============================================================================
* ramp1ms.sp  Supply ramp of 1 ms with no load on VREF
* =============================================================================
.control
let load = 0
.endc
.include ramp1ms.inc
.end
