# Track-and-hold settling failed at ss_cold

With the gate-low detector first built from an nfet_01v8 clamp and a balanced inverter, benches/th.sp at ss_cold printed
no settle_ns: 3.7 mV of error was left at the end of the track phase. The clamp leaves its output one body-raised Vth
below vdda during tracking, about 0.8 V at ss_cold, where the inverter's pfet is partly on, so the bottom-plate clear
switch conducted and drew 43 uA from the input through the 50 ohm source. An lvt clamp and a weak L 0.25 pfet keep the
detector output low in track; settle_ns is 2.55 ns at ss_cold.
The bootstrapped switch was later replaced by the specified transmission gate, whose body-tied lvt devices reach 126 ohm at ss_cold without a boosted gate.
