Divider count, duty and supply current

.include header.spice
.include cells.spice

.param fin=3.2e9 swallow0_level=0 swallow1_level=0 ramp=200p

* supplies
* Ramp every supply from zero and start with uic, so that the divider powers up from whatever state it falls into.
vdriver vdd_driver 0 pwl(0 0 {ramp} {vdd})
vdivider vdd_divider 0 pwl(0 0 {ramp} {vdd})
vload vdd_load 0 pwl(0 0 {ramp} {vdd})
vswallow0 swallow0 0 pwl(0 0 {ramp} {swallow0_level*vdd})
vswallow1 swallow1 0 pwl(0 0 {ramp} {swallow1_level*vdd})

* clock through a kit inverter
vpulse pulse 0 pulse(0 {vdd} {ramp+100p} 20p 20p {0.5/fin-20p} {1/fin})
xdriver 0 vdd_driver pulse clk INVx2_ASAP7_75t_L

* divider
xdivider clk swallow0 swallow1 div vdd_divider 0 divider

* PFD input
xload 0 vdd_load div load_out INVx2_ASAP7_75t_L
cload div 0 1f

.option method=trap

.control
set noaskquit
let skip = 2
let cycles = 8
* Keep the tallies in shell variables, because destroy all removes every vector made after tran.
set passing = 1
set highest_ghz = 0
set failures = 0

foreach freq 2.4e9 2.8e9 3.2e9 7e9 8e9 9e9 10e9 11e9 12e9 13e9 14e9
  set freq_good = 1

  foreach swallow 0 1 2
    * set the divide ratio
    let swallow1_value = floor($swallow / 2)
    let swallow0_value = $swallow - 2 * swallow1_value
    let ratio = 6 + $swallow
    alterparam fin = $freq
    alterparam swallow0_level = $&swallow0_value
    alterparam swallow1_level = $&swallow1_value
    reset

    * run past start-up and the counted cycles
    let tstop = 300p + (skip + cycles + 1.5) * ratio / $freq
    save v(clk) v(div) v(vdd_divider) i(vdivider) i(vdriver)
    tran 1p $&tstop 0 1p uic
    let half = v(vdd_divider)[length(time) - 1] / 2
    let ghz = $freq / 1e9

    * count clock periods between output rising edges
    set startup = ( )
    set counts = ( )
    let count_min = 1e9
    let count_max = 0
    let duty_min = 100
    let duty_max = 0
    let wander_ps = 0
    let rise_prev = -1
    meas tran rise_prev when v(div)=$&half rise=1
    let edge = 2
    while edge <= skip + cycles + 1
      let rise_next = -1
      let fall_next = -1
      if rise_prev > 0
        meas tran rise_next when v(div)=$&half rise=$&edge
        meas tran fall_next when v(div)=$&half fall=1 td=$&rise_prev
      end
      if rise_next < 0
        let count = 0
        let duty = 0
      else
        let count = nint((rise_next - rise_prev) * $freq)
        let duty = 100 * (fall_next - rise_prev) / (rise_next - rise_prev)
      end
      if edge <= skip + 1
        set startup = ( $startup $&count )
      else
        set counts = ( $counts $&count )
        if edge = skip + 2
          let first_rise = rise_prev
        end
        if count < count_min
          let count_min = count
        end
        if count > count_max
          let count_max = count
        end
        if duty < duty_min
          let duty_min = duty
        end
        if duty > duty_max
          let duty_max = duty
        end
        let wander = 1e12 * abs(rise_next - rise_prev - count / $freq)
        if wander > wander_ps
          let wander_ps = wander
        end
      end
      let rise_prev = rise_next
      let edge = edge + 1
    end

    * divider supply over the counted cycles
    if count_min > 0
      meas tran idd avg i(vdivider) from=$&first_rise to=$&rise_prev
      meas tran idd_driver avg i(vdriver) from=$&first_rise to=$&rise_prev
      let power_uw = -1e6 * idd * 2 * half
      let driver_uw = -1e6 * idd_driver * 2 * half
    else
      let power_uw = 0
      let driver_uw = 0
    end

    * report
    set verdict = wrong
    let good = 0
    if count_min = ratio
      if count_max = ratio
        set verdict = ok
        let good = 1
      end
    end
    if good = 0
      set freq_good = 0
      let failures_next = $failures + 1
      set failures = $&failures_next
    end
    set last_ghz = $&ghz
    echo divider: f = $&ghz GHz, N = $&ratio, start-up counts = $startup, counts = $counts, min = $&count_min, max = $&count_max, duty = $&duty_min to $&duty_max %, period spread = $&wander_ps ps, power = $&power_uw uW, clock driver = $&driver_uw uW, $verdict
    destroy all
  end

  if $freq_good = 1
    if $passing = 1
      set highest_ghz = $last_ghz
    end
  else
    set passing = 0
  end
end

echo divider: highest clock counted correctly at every N = $highest_ghz GHz
echo divider: runs with a wrong count = $failures
.endc

.end
