flash_range d_cosim smoke test

* Clock, track phase, reset and range
* track rises 0.7 ns after each falling edge and falls with the rising edge. The range pin rises 3 ns
* after the edge at 30 ns and falls late in the track phase before the edge at 80 ns.
vclk clk_in 0 pulse(0 1.8 10n 20p 20p 4.98n 10n)
vtrk trk_in 0 pulse(0 1.8 15.7n 20p 20p 4.28n 10n)
vrst rst_in 0 pwl(0 0 16n 0 16.1n 1.8)
vrange range_in 0 pwl(0 0 33n 0 33.1n 1.8 78.5n 1.8 78.6n 0)

.model bridge_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p)
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
acontrol [clk_in trk_in rst_in range_in] [clk trk rst_n range] bridge_logic

* Range logic
* The first node is the vector's MSB: {clk, track, rst_n, range} and {range_q, code_range, rst_sync_n}.
* Outputs follow their clock edge by the model's 1 ns delay.
.model range_logic d_cosim simulation="build/cosim/flash_range_cosim.so" delay=1n
arange [clk trk rst_n range] [range_q code_range rst_sync_n] range_logic

* Encoder behind the synchronized reset, every comparator input high
* All lines light, so the Gray register loads 11111 (binary 21) at the first edge after release. The
* second library needs its own irreversible rank, and its own model class hidden from the first.
vhigh high 0 1.8
ahigh [high] [one] bridge_logic
.model encoder d_cosim simulation="build/cosim/flash_encoder_cosim.so" delay=1n irreversible=2
aencoder [clk rst_sync_n one one one one one one one one one one one one one one one one one one one one one
+ one one one one one one one one one one one one one one one one one one one one one one one one one one one
+ one one one one one one one one one one one one one one] [code4 code3 code2 code1 code0] encoder

aout [range_q code_range rst_sync_n code4] [q_out code_out sync_out msb_out] bridge_out

.control
set num_threads=1
save q_out code_out sync_out msb_out
tran 10p 110n

compose nodes_at values 30.5n 31.5n 36.5n 37n 50.5n 51.5n 86.5n 87n 100.5n 101.5n 40.5n 41.5n
compose wanted   values 0   1   0     1   0     1     1     0   1     0      0     1
let passed = 0
let failed = 0
let i = 0
repeat 12
  let at_time = nodes_at[i]
  let want = wanted[i]
  let got = -1
  if i < 2
    meas tran got find v(sync_out) at=$&at_time
  end
  if i = 2 or i = 3 or i = 6 or i = 7
    meas tran got find v(q_out) at=$&at_time
  end
  if i = 4 or i = 5 or i = 8 or i = 9
    meas tran got find v(code_out) at=$&at_time
  end
  if i > 9
    meas tran got find v(msb_out) at=$&at_time
  end
  if abs(got - want) < 0.25
    let passed = passed + 1
  else
    let failed = failed + 1
    echo "FAIL at $&at_time s: $&got, expected $&want"
  end
  let i = i + 1
end

echo "range_smoke: $&passed passed, $&failed failed"
if failed > 0
  quit 1
end
quit 0
.endc
.end
