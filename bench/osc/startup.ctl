* One start-up transient into startup.txt, stopped early once its outcome is plain, with startup_first,
* startup_window and startup_step from the deck that includes this
.csparam es_first = {startup_first}
.csparam es_window = {startup_window}
.csparam es_step = {startup_step}

.control
set num_threads=1
set wr_singlescale

* The run stops early once the envelope has held above 400 mV, within 1%, over the last es_window.
* Each check compares the peak of the older and the newer half of that window.
* It also stops once the envelope, still under 400 mV, has fallen by more than 10% at three checks running.
* The bias settles within a few ns of EN, so from es_first on such a run is dead, and the post script reads it as
* 255 ns.
stop when time > $&es_first
tran 10p 255n 0 10p
let es_check = es_first
let es_falling = 0
while es_check < 250n
  let es_mid = es_check - es_window / 2
  let es_old = es_check - es_window
  let es_diff = v(outp) - v(outn)
  meas tran es_peak_old max es_diff from=$&es_old to=$&es_mid
  meas tran es_peak_new max es_diff from=$&es_mid to=$&es_check
  if es_peak_old > 0.4 & es_peak_new > 0.4 & abs(es_peak_new - es_peak_old) < 0.01 * es_peak_new
    break
  end
  if es_peak_new < 0.4 & es_peak_new < 0.9 * es_peak_old
    let es_falling = es_falling + 1
  else
    let es_falling = 0
  end
  if es_falling >= 3
    break
  end
  let es_check = es_check + es_step
  delete all
  stop when time > $&es_check
  resume
end
wrdata startup.txt v(outp) v(outn) i(vdd) v(en)
.endc
