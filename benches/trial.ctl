* ============================================================================
* trial.ctl   one tooth run of trial_rates.sp
* ============================================================================
* The deck sets rate (Hz), times (tooth over trip point), count (periods)
* and stem.

alterparam rate = $rate
alterparam times = $times
reset
let step = 0.005/$rate
let stop = 2.5e-3 + $count/$rate + 1e-4
tran $&step $&stop 0 $&step
let bounds_from = 2.5e-3
let bounds_step = 1/$rate
let bounds_count = $count
.include periods.ctl
