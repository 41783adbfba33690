* envelope over the run's pairs
* Each pair is the mean of env over the last microsecond of its carrier-on
* half-period less the mean over the last microsecond of the carrier-off
* half-period after it. The tran decks include this after each run.
let envelope_sum = 0
let pair = 0
while pair < pairs
  let on_start = pair * 8e-6 + 3e-6
  let on_end = on_start + 1e-6
  let off_start = on_start + 4e-6
  let off_end = off_start + 1e-6
  meas tran on_mean avg v(env) from=$&on_start to=$&on_end
  meas tran off_mean avg v(env) from=$&off_start to=$&off_end
  let envelope_sum = envelope_sum + on_mean - off_mean
  let pair = pair + 1
end
let envelope_mean = envelope_sum / pairs
