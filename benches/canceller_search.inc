* Canceller start under a pattern
* Control lines for a deck's .control block. The deck holds the two-pattern source with
* idle={idle_level} and the source vcopy at {iin_pp}, and sets final_step, final_max and the vector
* search_from, the amplitude from which it searches. The waveform to judge is left in vdiff when
* ready is 1.

* search settings
* The tolerance of 0.2 mV on the output's average is under 1 uA of canceller current from 200 uA
* to 1 mA pk-pk. The first step assumes 400 ohm from canceller current to that average, between
* the 850 ohm and 240 ohm that the compressed path shows at 200 uA and 1 mA pk-pk.
let tolerance = 0.2e-3
let floor = 20e-6
let step_bound = 0.25
let trial_limit = 8
let transimpedance = 400
let reach_margin = 0.1

* search state
* Vectors are defined before any analysis, so that they live in the constant plot and outlast
* destroy all.
let amplitude = @vcopy[dc]
let mean = amplitude * 127 / 254
let current = mean
let error = 0
let reach = 0
let previous_current = -1
let previous_error = 0
let above = -1
let below = -1
let next = 0
let trials = 0
let settled = 0
let idle = 0.5
let dc_reading = 0
let reading = 0
let shift_db = 0
let ready = 0
save v(outp) v(outn) v(rssi)

* run plainly below the search's amplitude
* There the path is linear and the loop settles at the patterns' mean, where the source idles.
if amplitude < search_from - 1e-9
  tran $final_step 232n 0 $final_max
  let vdiff = v(outp) - v(outn)
  let ready = 1
  echo "canceller search: plain start at the mean, $&mean A"
else

  * find the canceller current that the patterns hold
  * Each trial starts the canceller settled at a trial current and runs the first pattern. Its
  * output averaged over bits 0 to 126, one whole period (64 ones in 127 bits), is compared with
  * the balance at t = 0, which the canceller goes on integrating over whole periods. The window
  * is moved by the path's delay, taken at the first rising edge, because the output idles at the
  * balance before bit 0; the run ends 1.6 ns after the period, so a delay up to that fits.
  while trials < trial_limit
    let idle = current / amplitude
    set idle_text = "$&idle"
    alterparam idle_level = $idle_text
    reset
    tran 10p 123.2n 0 20p
    let vdiff = v(outp) - v(outn)
    let reading_now = v(rssi)[0] / 10e3
    let reach_now = reading_now * 10
    set reach_text = "$&reach_now"
    set reading_text = "$&reading_now"

    * measure only where the canceller carries the trial current
    * Beyond its reach the output at t = 0 is not its balance, and may never be crossed.
    set error_text = "0"
    if reach_now > current * (1 - reach_margin)
      meas tran top max vdiff from=20n to=123.2n
      meas tran bottom min vdiff from=20n to=123.2n
      let middle = (top + bottom) / 2
      set middle_text = "$&middle"
      meas tran edge when vdiff=$middle_text rise=1 td=24.8n
      let window_start = edge - 4.8n
      let window_stop = window_start + 101.6n
      set start_text = "$&window_start"
      set stop_text = "$&window_stop"
      meas tran window_avg avg vdiff from=$start_text to=$stop_text
      let error_now = window_avg - vdiff[0]
      set error_text = "$&error_now"
    end
    destroy all

    * take the DC reading from the first trial, at the mean
    let error = $error_text
    let reach = $reach_text
    if trials = 0
      let dc_reading = $reading_text
    end
    let trials = trials + 1
    let current_ua = current * 1e6
    let reach_ua = reach * 1e6

    * below a trial beyond reach, bisect up to the reach, or start just under it
    if reach <= current * (1 - reach_margin)
      echo "canceller search: trial $&trials at $&current_ua uA is beyond the canceller's $&reach_ua uA"
      let below = reach
      if above >= 0
        let current = (above + reach) / 2
      else
        let current = reach * 0.97
      end
    else
      let error_mv = error * 1e3
      echo "canceller search: trial $&trials at $&current_ua uA, output $&error_mv mV from its balance"

      * keep the latest trial on each side of the balance
      if error > 0
        let above = current
      else
        let below = current
      end

      if abs(error) < tolerance
        let settled = 1
        break
      end

      * take a secant step, or a linear one from the first trial in reach
      * Two errors closer than the floor give no slope, so the step is then bisection inside
      * the bracket, or the bound towards more current while the error is still positive.
      let bisect = 0
      if previous_current < 0
        let next = current + error / transimpedance
      else
        if abs(error - previous_error) < floor
          let bisect = 1
        else
          let next = current - error * (current - previous_current) / (error - previous_error)
        end
      end

      * bound the step
      let largest = step_bound * amplitude
      if bisect = 0
        if next > current + largest
          let next = current + largest
        end
        if next < current - largest
          let next = current - largest
        end
      else
        if error > 0
          let next = current + largest
        else
          let next = current - largest
        end
      end

      * keep the step inside the bracket once the error has changed sign
      if above >= 0
        if below >= 0
          let low = above
          let high = below
          if low > high
            let low = below
            let high = above
          end
          if bisect = 1
            let next = (above + below) / 2
          end
          if next <= low
            let next = (above + below) / 2
          end
          if next >= high
            let next = (above + below) / 2
          end
        end
      end
      if next < 0
        let next = 0
      end

      let previous_current = current
      let previous_error = error
      let current = next
    end
  end

  * run both patterns at the settled current and read the RSSI under them
  * Without a settled current the deck runs no pattern and prints no figure, so its rows fail. A
  * deck that sets search_only runs its own judged run next, so the source is only set to the
  * settled current here.
  if settled = 1
    let idle = current / amplitude
    set idle_text = "$&idle"
    alterparam idle_level = $idle_text
    let settled_ua = current * 1e6
    if $?search_only
      let ready = 1
      echo "canceller search: settled, the deck's own run follows"
      echo "settled_ua = $&settled_ua"
      echo "trials = $&trials"
    else
      reset
      tran $final_step 232n 0 $final_max
      let vdiff = v(outp) - v(outn)
      meas tran both_avg avg vdiff from=20n to=223.2n
      meas tran rssi_avg avg v(rssi) from=20n to=223.2n
      let both_error_mv = (both_avg - vdiff[0]) * 1e3
      let reading = rssi_avg / 10e3
      let shift_db = 20 * log10(reading / dc_reading)
      let ready = 1
      echo "canceller search: settled, output over both patterns $&both_error_mv mV from its balance"
      echo "canceller search: RSSI $&reading A under the patterns, $&dc_reading A at DC at the mean"
      echo "settled_ua = $&settled_ua"
      echo "trials = $&trials"
      echo "rssi_shift_db = $&shift_db"
    end
  else
    echo "error: the canceller search did not settle in $&trial_limit trials"
  end
end
