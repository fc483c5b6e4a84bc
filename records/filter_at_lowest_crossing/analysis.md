# filter_at_lowest at the ff_hot_lv crossing

Row: filter_at_lowest, the filter output below `zero` at the lowest assert level, at least 15 mV.
Case: the crossing ff_hot_lv (ff, 1.62 V, 125 C, resistors and capacitors low), outside the four
signed-off corners.

The levels bench prints the drop as the code-0 tap plus the comparator's upper threshold at `vth`
(h_up_mv, which holds the tap buffer's offset), and the filter's own drop at rest (rest_drop_mv,
zero - filt with no input). Runs:

- 1730f4a: `signoff sim records/crossings.toml levels --corner ff_hot_lv`, with the half-size tap
  buffer;
- this step's design (the tap buffer with the wider pair, Co through Rz): `make crossings`, its
  levels run (records/crossings.md names the commit).

| design | filter_lo_mv | code-0 tap (mV) | h_up_mv | rest_drop_mv | assert_c0_mv |
|---|---|---|---|---|---|
| 1730f4a | 13.99 | 14.16 | -0.16 | -3.33 | 44.70 |
| this step | 14.26 | 14.16 | 0.11 | -3.33 | 45.02 |

At this crossing `filt` rests 3.33 mV above `zero`: the filter follower's systematic offset (its
input pair's drains sit at `dg` and at `filt`, some 0.25 V apart, at 1.62 V and 125 C on fast
devices). The tap buffer copies the follower, so `vthf` sits above `vth` by about as much, and SD
sets when `filt` is below `vthf` by the comparator's own threshold. The signal on the filter at
the lowest assert level is 14.26 + 3.33 = 17.6 mV from its rest, but the row reads it from
`zero`, so the offset comes off it.

What was tried: nothing aimed at this case in this step. The tap buffer's resize moved h_up by
+0.27 mV. What would mend it, by hand: a follower whose systematic offset stays near zero at hot
and low supply (equal drain voltages on its input pair, for example a cascode or a mirror that
holds `dg` at `filt`), in the filter and the tap buffer alike; or about 7 % more conversion at the
same assert level, which the code-15 headroom at the hot corners does not allow today (the
filter's tail is 8.5 mV from triode at ff_hot_lv and 10.2 mV into it at ss_hot_rlow at the code-15
point).
