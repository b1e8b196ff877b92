# Trim step judged with the op-amp parked

The trim bench took the adjacent-code step from an operating-point sweep of all codes with the op-amp parked as a follower, and that sweep gives the change of the input offset. In hold the offset reaches the output through the flipped loop, whose noise gain is 1 + Cpx/Cs, so the held output moves further. With the 0.13 pF MIM capacitor on x the held offset moved 3.664 mV from code 0 to −5 while the parked output moved 3.291 mV, a factor of 1.113 (trim bench, tt, sample 1, schematic, in the signoff run on commit f89b896). The worst parked step of that run, 0.765 mV, then stood for about 0.85 mV at the held output, over the limit, and the span read 11 % short.

The bench now measures the held offset at the probe codes −8 and +8 at the corner as well, scales the parked sweep by the ratio of held to parked change between them, and prints the parked step (parked_step_mv) and the ratio (held_ratio) beside the held step and span. At tt the probe codes of the trim itself serve, since the header is the same.
