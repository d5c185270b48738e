Amplitude and band search in d_cosim with DIV8 fixed at 300 MHz (run from the project root)

* Every trial counts 96, so the band search keeps each bit and ends on code 15.
* AMP_HIGH stays low, so the amplitude search keeps each bit and ends on tail code 31.

* reference at 50 MHz, DIV8 at 300 MHz
* DIV8 is offset by 1.1 ns so that its rising edges never meet the reference's.
Vref ref_a 0 PULSE(0 1.2 10n 20p 20p {10n - 20p} 20n)
Vdiv div_a 0 PULSE(0 1.2 1.1n 20p 20p {1 / 600e6 - 20p} {1 / 300e6})

* reset, ready and start
Vrst rst_a 0 PWL(0 0 25n 0 25.02n 1.2)
Vready ready_a 0 PWL(0 0 40n 0 40.02n 1.2)
Vstart start_a 0 PWL(0 0 103n 0 103.02n 1.2 203n 1.2 203.02n 0)
Vamp amp_a 0 0

Ain [ref_a div_a rst_a start_a ready_a amp_a] [clk_ref clk_div rst_n start ready amp_high] to_digital
.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

* amplitude and band search, d_cosim node order is bit 5 of the input vector first
Acal [clk_ref clk_div rst_n start ready amp_high]
+ [band3 band2 band1 band0 tail4 tail3 tail2 tail1 tail0 hold done
+ count7 count6 count5 count4 count3 count2 count1 count0] cal_logic
.model cal_logic d_cosim(simulation="build/cosim/nartune_cal_cosim.so" delay=10p)

Aout [band3 band2 band1 band0 tail4 tail3 tail2 tail1 tail0 hold done
+ count7 count6 count5 count4 count3 count2 count1 count0]
+ [b3 b2 b1 b0 t4 t3 t2 t1 t0 hold_a done_a c7 c6 c5 c4 c3 c2 c1 c0] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* band, tail and count as voltages
Bband band_v 0 V = 8 * v(b3) + 4 * v(b2) + 2 * v(b1) + v(b0)
Btail tail_v 0 V = 16 * v(t4) + 8 * v(t3) + 4 * v(t2) + 2 * v(t1) + v(t0)
Bcount count_v 0 V = 128 * v(c7) + 64 * v(c6) + 32 * v(c5) + 16 * v(c4) + 8 * v(c3) + 4 * v(c2) + 2 * v(c1) + v(c0)

.control
set num_threads=1
save band_v tail_v count_v done_a hold_a b2
tran 100p 2.5u

* band goes from 8 to 12 when the first window is read
meas tran t_first_read when v(b2)=0.5 rise=1
if t_first_read > 0
  let t_sample = t_first_read + 2n
  meas tran window_count find v(count_v) at=$&t_sample
  meas tran t_done when v(done_a)=0.5 rise=1
  let t_sample = t_done + 2n
  meas tran band find v(band_v) at=$&t_sample
  meas tran final_count find v(count_v) at=$&t_sample
  meas tran tail find v(tail_v) at=$&t_sample
  let done_us = t_done * 1e6
  echo window_count = $&window_count
  echo band = $&band
  echo final_count = $&final_count
  echo tail = $&tail
  echo done_us = $&done_us
else
  echo error: band never left code 8
end
.endc
.end
