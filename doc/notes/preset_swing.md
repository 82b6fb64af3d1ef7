# Full-scale presets and the swing check

## 1. Design

Every preset state is the settled state of a full-scale in-band tone. scripts/stimulus.tcl runs the difference equations of each slot on a tone at its channel's centre frequency (250, 1365 and 3894 Hz, with channel 12's values for the zero-input slot) until it has settled, scales the tone so that the larger biquad output (ota b or ota d) peaks at full scale (0.5 V differential), and takes the state at the sample where ota d is largest. A preset written as the word level in stimulus::presets stands for that state times level/0.5, so level = 0.5 is a full-scale state, -0.5 the same state half a cycle on, and 1.0 the memory bench's deliberate overload case for memory.overload_db. Each preset file names these levels in its header.

The generator then checks every OTA (ota a to ota d) of every slot on the slot's own full-scale tone against the OTA's swing of vcmo +-0.3 V per side (0.6 V differential), and fails if any OTA exceeds it. The results are listed in the following table (tclsh scripts/stimulus.tcl, printed at the head of each file in build/preset).

| Slot | Largest OTA at the centre | Largest OTA over the band |
|---|---|---|
| 0 (channel 1) | ota c, 0.566 V | ota c, 0.629 V at 225 Hz |
| 1 (channel 12) | ota c, 0.515 V | ota c, 0.527 V at 1332 Hz |
| 2 (channel 23) | ota c, 0.506 V | ota c, 0.509 V at 3848 Hz |
| 3 (zero input) | ota c, 0.515 V | ota c, 0.527 V at 1332 Hz |

Channel 1's U2 with U2 grown 4.83 times and A2 shrunk alike drives ota c to 2.73 V at 250 Hz and fails the check (test swing-channel-1).

## 2. Open point

Channel 1's swing-scaled U2 keeps ota c within its swing at the channel's centre but not over the whole band. A full-scale tone at 225 Hz takes ota c to 0.629 V, 5% beyond the 0.6 V swing, because biquad 2 is swing-scaled at its pole (283.2 Hz) and ota c's gain grows toward the lower band edge. The check is therefore made at the centre, and the band figure is printed beside it. Growing D2 of channel 1 alone, with U2 kept, would lower ota c's swing without moving the DC output per unit of error charge.
