# Settling at the corners

## 1. Failure

The settle bench misses at ss_cold (1.08 V, -20 C, slow): 11.77 us against 6 us, while tt gives 2.58 us and ff_hot 5.42 us (signoff sim signoff/hunvox.toml settle --corner ss_cold, and the CI run in a clean clone for tt and ff_hot). In channel 12's period the p1 updates are right (ota a 0.113 V, ota d 0.90 V against 0.113 V and 0.923 V from the difference equations), but in p2 both OTAs of biquad 1 go to about 0.95 V differential, close to the rail, and in channel 23's period every OTA output reads zero.

## 2. Cause

Not found yet. Zero states in channel 23's period look like a closed window or an asserted clear, and the rail in p2 looks like an OTA with no feedback. The clocks bench gives boundary gaps of 40 to 43 ns at ss_cold, so the order of the phases holds there.

## 3. Measurement fix on the way

The first settle figures were the whole window (11.9 us) at every corner, because the window ended 20 ns before p1 or p2 fell, after the early phase had already opened the summing-side switch, and because a held node's step was taken as its change over the window. Each window now ends 60 ns before its phase falls, and the step is the node's largest excursion from its final value, so a held node that a switch disturbs is judged on that disturbance.

## 4. With the co-simulated sequencer

The settle bench now starts the co-simulated sequencer in slot 3 and presets channel 12 and channel 23 at the peaks of their own full-scale tones, with opposite signs, and scripts/post.tcl settle holds each node's final value to equation 1a within 1%. At tt every node settled to 0.1% of its own final value within 3.00 us, and the measure failed only on ota c's p2 value, -0.1845 V against -0.1880 V (1.9%): ota d's p1 update ends 1.6 mV short (0.3491 V against 0.3507 V), and channel 23's U2 of 1.87 carries that into ota c. At ff_hot the run check failed on the rectifier latch (doc/notes/rectifier_latch_ff_hot.md). The ss_cold run found its operating point only by ngspice's transient fallback after gmin and source stepping failed, and did not finish inside the bench's 60 minutes (signoff sim signoff/hunvox.toml settle --corner ss_cold), so its settling is not known yet.
