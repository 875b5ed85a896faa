output_buffer duty correction transient
.include header.spice
.include cells.spice
.option method=trap
.param freq=3.2e9 duty=0.5

* supplies, the kit drivers on their own rail
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vss vss 0 0

* clock through a kit inverter
Vsrc src 0 pulse(0 {vdd} 0 20p 20p {duty/freq - 20p} {1/freq})
Xclk vss vdrv src in INVx2_ASAP7_75t_L

* enable asserted after 1 ns
Venb enb 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
Xenable vss vdrv enb enable INVx2_ASAP7_75t_L

* bias cell current and clock tree root
Ibias vdd ibias_buf 10u
Xbuffer in enable ibias_buf out vdd vss output_buffer
Cload out vss 20f

.control
set noaskquit
let ncycles = 240
let window = 20
let group = 4
let band = 0.5
let step = 1e-12
let ramp = 0.05

foreach freq 2.4e9 3.2e9
  foreach duty 0.42 0.5 0.58
    alterparam freq = $freq
    alterparam duty = $duty
    reset
    let period = 1/$freq
    let tstop = 1e-9 + ncycles*period
    echo "running $freq Hz, input duty $duty"
    tran 1p $&tstop 0 1p

    * resample on the 1 ps grid
    linearize v(out) v(vdd) i(Vdd)
    let supply = v(vdd)[0]
    let half = supply/2

    * fraction of each sample above vdd/2, ramped so edges fall between samples
    let level = (v(out) - half)/ramp + 0.5
    let high = level*(level gt 0)*(level lt 1) + (level ge 1)
    let cycle = period/step
    let last = length(high) - 1

    * duty over the last cycles
    let first = floor(last - window*cycle + 0.5)
    let final = 100*mean(high[first, last])
    let current = -1e6*mean(vdd#branch[first, last])
    let power = 1e-3*current*supply

    * settling, in groups of whole cycles from enable
    let groups = floor(ncycles/group) - 1
    let settle = 0
    let g = 0
    while g < groups
      let a = floor(1e-9/step + g*group*cycle + 0.5)
      let b = floor(1e-9/step + (g + 1)*group*cycle + 0.5) - 1
      let local = 100*mean(high[a, b])
      if abs(local - final) > band
        let settle = 1e9*(b + 1)*step - 1
      end
      let g = g + 1
    end

    let fghz = $freq/1e9
    let dpct = 100*$duty
    echo "result freq_ghz=$&fghz duty_in_pct=$&dpct duty_out_pct=$&final settle_ns=$&settle idd_ua=$&current power_mw=$&power"
  end
end
.endc
.end
