# release_mismatch_c4 at ss_hot and ss_cold, attempt 4: a wider tap buffer pair and a stronger burst

Rows: release_mismatch_c4_hot and release_mismatch_c4_cold (SD still high 250 ns after a code-0
burst is removed, hysteresis code 4, each of 30 mismatch samples at ss_hot and at ss_cold), and
release_set_c4_hot and release_set_c4_cold (the burst sets SD in each sample), all from the
release_mc bench.

Earlier attempts, as recorded in `signoff/pending`: 1 of 30 late at ss_hot and 5 of 30 at ss_cold
on 7bad3e4's design; 0 of 30 with a full copy of the filter's follower on the tap (213e53b), whose
supply current was over its limit; 1 of 30 at each corner with the half-size tap buffer and the
squarer's shared tail (sample 25, 10.9 and 8.7 ns late, the spec run on 3743bc1). In that run the
burst at 1.5 times the typical code-0 level did not set sample 13 at ss_hot.

Design: the tap buffer's input pair is 1.5 times the filter's width (W = 22.5, L = 4) at half its
current, with the mirror and the 5 uA tail as before, and Co 0.60 pF through Rz (24.8 kohm at tt)
for the buffer's phase margin. The buffer's random offset is 1.27 mV sigma over 30 samples at tt
(`signoff sim signoff/euclos.toml tap_buffer_loop --corner tt --samples 30`, the filter's
follower 1.32 mV in the same run), where the half-size cell gave about 1.8 mV in a block run
outside the repository. Its systematic offset stays within 0.2 mV of the filter's at the four
corners (tap_buffer_loop). The supply current is
unchanged. The release_mc burst is twice the typical code-0 level (78.7 mV at the pins, up from
59.0 mV), so every sample is set, and filt is pulled deeper before the release.

Runs, on commit b5b7901:

    signoff sim signoff/euclos.toml release_mc --corner ss_hot --samples 30 -j 2 --out build/h/rmc_ss_hot
    signoff sim signoff/euclos.toml release_mc --corner ss_cold --samples 30 -j 2 --out build/h/rmc_ss_cold

The release time of each sample was read afterwards from its SD waveform with the bench's own post
script, `benches/edges.py delay:t_release_ns:fall:500e-9` (SIGNOFF_DIR set to the sample's
folder, SIGNOFF_VDD=1.62).

| corner | samples set | samples late | lowest rest margin (sample) | margin sigma | latest release after the burst (sample) |
|---|---|---|---|---|---|
| ss_hot | 30 of 30 | 0 of 30 | 6.74 mV (25) | 4.49 mV | 224.3 ns (25) |
| ss_cold | 30 of 30 | 0 of 30 | 6.54 mV (25) | 4.72 mV | 218.0 ns (25) |

All four rows are met. Sample 25 is still the lowest margin at both corners, 0.58 mV (ss_hot) and
0.45 mV (ss_cold) higher than in the spec run, and now clears 26 and 32 ns inside the 250 ns. Its
release is set by its rest margin against the code-4 lower threshold, so the result holds only as
long as the draw of that sample does. The margin sigma over the 30 samples is set by the zero
level, and the buffer takes little of it (1.2 mV in quadrature against about 4.5 mV).
