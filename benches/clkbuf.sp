* Clock buffer edges and power

* Supply and 100 MHz clock through 50 ohm with 50 ps edges
vsupply vdd 0 {vdd}
vclock source 0 PULSE(0 {vdd} 2n 50p 50p 4.95n 10n)
rsource source clkin 50

xclkbuf clkin clk vdd 0 clkbuf

* Stand-in for 19 comparator clock pins at 8 fF each
cpins clk 0 152f

.tran 1p 32n

.control
set num_threads=1
save clk clkin vdd vsupply#branch
run

* Take thresholds from the supply
meas tran supply_voltage avg v(vdd) from=12n to=32n
let low = 0.1 * supply_voltage
let middle = 0.5 * supply_voltage
let high = 0.9 * supply_voltage

* Measure edges at 10 to 90 percent on the second clock
meas tran rise_time trig v(clk) val=$&low rise=2 targ v(clk) val=$&high rise=2
meas tran fall_time trig v(clk) val=$&high fall=2 targ v(clk) val=$&low fall=2
meas tran rise_delay trig v(clkin) val=$&middle rise=2 targ v(clk) val=$&middle rise=2
meas tran fall_delay trig v(clkin) val=$&middle fall=2 targ v(clk) val=$&middle fall=2

* Average the supply over two whole periods
meas tran supply_current avg vsupply#branch from=12n to=32n

* Report the slower delay and the power drawn from the supply
let rise_ps = rise_time * 1e12
let fall_ps = fall_time * 1e12
let delay_ps = rise_delay * 1e12
if fall_delay > rise_delay
  let delay_ps = fall_delay * 1e12
end
let power_uw = -supply_current * supply_voltage * 1e6
echo rise_ps = $&rise_ps
echo fall_ps = $&fall_ps
echo delay_ps = $&delay_ps
echo power_uw = $&power_uw
.endc

.end
