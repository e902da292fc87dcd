production self-test on the transistor modulator
* modulator converting the internal levels, the self-test logic in Icarus

.param period=488.28n count=256 bits=9

* por_n rises 4 us into the run, after the 1 us supply ramp and the bias's slowest start-up (2.9 us).
* The datasheet asks 20 us for ramps up to 1 ms, and the first level's 64 settling cycles cover the
* loop. The run stops one clock after the frame's last bit is read, 928 clocks after por_n rises
* at COUNT 256.
.param t_por=4u
.param t_stop={t_por + (3*count + 64 + 2*32 + 3 + 1 + 3*bits + 1) * period}

xmod vdd 0 vref clk inp inn tm apos aneg por chop_en dout modulator
.include $ROOT/spice/modulator.spice

* supply ramp through 1 ohm, reference through 10 ohm
vsupply supply 0 PWL(0 0 1u {vdd})
rsupply supply vdd 1
vreference reference 0 {vref}
rreference reference vref 10

* clock through 50 ohm
vclock clock_source 0 PULSE(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
rclock clock_source clk 50

* Leave the inputs open, as on a tester. The 1 Gohm leaks only give the operating point a solution.
rinp_high vdd inp 1G
rinp_low inp 0 1G
rinn_high vdd inn 1G
rinn_low inn 0 1G

* test_en high from power-up, por_n low until t_por, chopper enabled
vchop_en chop_en 0 {vdd}
venable enable 0 PWL(0 0 1u {vdd})
vpor por 0 PWL(0 0 {t_por} 0 {t_por+1n} {vdd})

* count and frame width, read back by the control block
vcount count_value 0 {count}
vbits bits_value 0 {bits}

* logic in Icarus, COUNT 256 and a 12-count (5%) window
.model selftest_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/selftest_bench.vvp"]
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
abridge_in [clk por enable dout] [clk_d por_d enable_d y_d] to_logic
aselftest [clk_d por_d enable_d y_d] [tm_d apos_d aneg_d done_d pass_d sdo_d] selftest_logic
abridge_out [tm_d apos_d aneg_d done_d pass_d sdo_d] [tm_out apos_out aneg_out test_done test_pass test_sdo] from_logic

* logic outputs through 200 ohm, as from a gate
rtm tm_out tm 200
rapos apos_out apos 200
raneg aneg_out aneg 200

* The relaxed settings decode the same levels as reltol 1e-5 at a 1 ns step, as the design notes record.
.options reltol=1e-4 klu
.ic v(xmod.y)=0 v(xmod.yb)={vdd}
.tran 1n {t_stop} 0 20n
.save v(clk) v(dout) v(tm) v(apos) v(aneg) v(test_done) v(test_pass) v(test_sdo) i(vsupply)
.save v(count_value) v(bits_value)

.control
set num_threads=1

* Keep the analog truncation tolerance. XSPICE devices cut it to 1 otherwise, which doubles the time points.
set xtrtol=7
run
let half = 0.5 * vecmax(v(clk))
let count = vecmax(v(count_value))
let bits_per_count = vecmax(v(bits_value))

* time the sequence
meas tran tm_at when v(tm)=$&half rise=1
meas tran done_at when v(test_done)=$&half rise=1
meas tran supply_avg avg i(vsupply) from=30u to=$&done_at
let idd_ma = -1000 * supply_avg

* read the flag and the three counts from test_sdo, one bit a cycle
let flag = 0
let count_neg = 0
let count_zero = 0
let count_pos = 0
let bit_index = 0
while bit_index < 1 + 3 * bits_per_count
  let at = done_at + (bit_index + 0.5) * 488.28e-9
  meas tran sdo_now find v(test_sdo) at=$&at
  let bit = 0
  if sdo_now > half
    let bit = 1
  end
  if bit_index = 0
    let flag = bit
  end
  if bit_index > 0 and bit_index <= bits_per_count
    let count_neg = 2 * count_neg + bit
  end
  if bit_index > bits_per_count and bit_index <= 2 * bits_per_count
    let count_zero = 2 * count_zero + bit
  end
  if bit_index > 2 * bits_per_count
    let count_pos = 2 * count_pos + bit
  end
  let bit_index = bit_index + 1
end

* decoded levels from the counts
let level_neg = 2 * count_neg / count - 1
let level_zero = 2 * count_zero / count - 1
let level_pos = 2 * count_pos / count - 1
meas tran pass_level find v(test_pass) at=$&at
let pass = 0
if pass_level > half
  let pass = 1
end
echo "count_neg = $&count_neg"
echo "count_zero = $&count_zero"
echo "count_pos = $&count_pos"
echo "level_neg = $&level_neg"
echo "level_zero = $&level_zero"
echo "level_pos = $&level_pos"
echo "shifted_flag = $&flag"
echo "idd_ma = $&idd_ma"
echo "pass = $&pass"
.endc
.end
