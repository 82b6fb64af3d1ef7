# Model: error charges from the block deck

## 1. Method

The offset row's figure comes from the real-number model, whose per-slot error charges are measured on the block deck with no input (bench/model_charges.sp, run by scripts/offset.tcl). At the end of each slot's period the deck samples both plates of the slot's D and B capacitors on each side. The voltage across each capacitor is the slot's state, and its summing-side plates sit on the OTA's inputs while the slot is served. The error of a period is what the charge equations of section 1 of model/README.md leave unexplained between two samples of the same slot, with the measured summing nodes in place of a virtual ground. The OTA's finite gain and offset are therefore not counted as error.

## 2. Start-up on the extraction

The first version took each slot's first two samples (8.5 master periods). On the schematic biquad 1 this gave the same errors as the later samples within about 10% (tt, seed 1). On the extracted biquad 1 it did not: channel 1 gave 4.12 fC from its first two samples and 0.61 and 0.49 fC from the next two pairs, and the four slots fell in the order in which they are first served (4.12, 2.57, 1.19 and 0.27 fC), which is the mark of a transient still decaying from the operating point. The run was 16.5 periods of the block deck with the extraction at tt, seed 1, driven by hand through the same procedures (model::spice, model::plates and model::errors) with each pair of samples in turn.

The charges bench now runs 12.5 periods and takes each slot's second and third samples. With the first pair the difference offset at tt, seed 1 read 1.98 mV.

## 3. What the errors leave out

The errors are measured with every slot at zero. Errors that grow with the signal, such as a switch's charge that depends on the voltage it carries, enter the model only through the OTA's transfer curve and the settling share. Leakage of the held B and D at ff_hot is not modelled, and it is the likely cause of the larger agreement error there (0.54% at ff_hot against 0.10 to 0.13% at tt and ss_cold).
