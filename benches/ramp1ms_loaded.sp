ramp1ms_loaded: VREF over a 1 ms supply ramp with a 1 uA load
* =============================================================================
* ramp1ms_loaded.sp  Supply ramp of 1 ms with 1 uA drawn from VREF
* =============================================================================
* With a smaller output current limit the op-amp wound up on the starved
* limit under this load, and VREF peaked 21.7 % above final at slow_cold.
.control
let load = 1u
.endc
.include ramp1ms.inc
.end
