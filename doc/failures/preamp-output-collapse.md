# Cascoded preamplifier: held error after a full-scale step, and a wrong code at ss_cold

The cascodes of `doc/failures/array-output-wiring.md` took the extracted array's bandwidth from 113.7 to
167.2 MHz at ss_hot, but in their first drawing the th bench's held error after a full-scale step of the
0.8 Vpp range grew from 3.2 to 5.5 mV (extracted, before the cascodes) to 3.8 mV at tt, 5.5 at ss_hot, 7.3
at ss_cold and 6.8 at ff_cold, against 2.5 mV. The convert bench at ss_cold then read code 4 for code 3 on
the first sample after a change from the wide to the fine range (420 ns, a step of -494 mV), while tt
stayed at 0 code errors (`signoff sim signoff/flash_adc.toml convert --corner tt,ss_cold`).

## Cause

A full-scale input steers both pairs' 188 uA into one output. The bleeder gives 77 uA of it and R0 the
rest only with more than 2 V across it, so that output falls until its cascode and the input devices under
it sit in triode: the probes at ss_cold showed that cascode's source at 0.13 to 0.26 V. The next sample must first pull that
output back up through R0, and while it does, the input devices' drains, tails and channel charge move
under the hold nodes. The hold node was still 10.4 mV short of its input at the sampling edge and moved
another 3.4 mV in the hold phase, against 0.3 mV in the settled cycle that follows.

Scratch edits of the extracted netlist in the th deck at ss_cold (ngspice alone):

| edit | held error |
|---|---|
| none (vcas = 0.92 vdda, cascode W 8) | 7.28 mV |
| 5 uA from each cascode source to vssa | 6.80 mV |
| vcas = vdda, cascode W 24 | 16.9 mV |
| vcas = 0.75 vdda | 4.95 mV |
| pfet diode clamp on each output, W 4, L 0.15 | 0.64 mV, but gain 8.31 at ss_hot from its leakage |
| pfet diode clamp W 4, L 0.5 | 6.79 mV |
| nfet clamp from vdda with its gate on vcas, W 1 / 2 / 4, L 0.35 | 0.73 / 0.46 / 0.42 mV |

Keeping the source nodes alive or moving vcas does not help, because the collapse is at the output. A
pfet diode clamp sets its level by |Vtp|, which at L 0.15 leaks at ss_hot and at L 0.5 clamps too low at
ss_cold.

## Fix

Each output has an nfet_01v8_lvt clamp, W 4, L 0.35, from vdda with its gate on vcas. It follows the
cascode bias and catches the output about one Vgs below vcas, and at the output CM it sits 0.2 to 0.4 V below its
threshold. At W 2 the pedestal spread at ss_hot rose to 1.29 mV against 1.25, so W 4 stays. The clamps
stand in the pfet row between the pfets' wells, each with its own tap ring on a metal 3 column to the input
row's vssa rail; without the ring Magic reported LU.2 (n-diffusion more than 15 um from a p-tap).

On the drawn and extracted array (`signoff sim ... --corner`, 2026-12-21): held error 0.31 to 0.64 mV at the
four corners, pedestal spread 1.13 mV at ss_hot, and the preamp bench at ss_hot 9.03 in gain and 154.5 MHz,
against 167.2 MHz without the clamps. The clamps' own capacitance and the metal that joins them to the
outputs cost the difference.
