# Preamplifier tails short of headroom at ss_cold

In the 0.8 Vpp range at ss_cold with the input at either end (scratch OP deck with the ladder, vinp - vinn = -0.4 V and
+0.4 V), the pairs whose gates both sit on the 0.70 V end tap leave their tails 66 mV against a Vdsat of 72 mV, a margin
of -6 mV, and those tails carry 63.5 uA instead of 78 uA. The lvt inputs need 0.634 V of Vgs at 40 uA there. The slots
on the end taps see it; outputs 1 and 31 keep 70 mV and 65 uA, and the tails recover within three slots. A lower Vgs
needs wider input devices, which would add about 8 fF to every output and 40 % to the hold-node gate load, so it is left
open.
