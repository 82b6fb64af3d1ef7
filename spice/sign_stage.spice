* ----------------------------------------------------------------------------
* sign_stage.spice    Switched-capacitor sign stage of the rectifier
* ----------------------------------------------------------------------------

.subckt sign_stage inp inn outp outn q qb p1 p1b p1e p2 p2b p2e vcmo vcmi
+ vbp vbpc vbnc vbn vdd vss

* ----------------------------------------------------------------------------
* Sampling capacitors Cs, 2 pF a side in 1 pF units
* ----------------------------------------------------------------------------
* Top plates (PLUS) face the summing side to keep its parasitic small.
XCS1A sump samplep cap_cmim w=25.8u l=25.8u
XCS1B sump samplep cap_cmim w=25.8u l=25.8u
XCS2A sumn samplen cap_cmim w=25.8u l=25.8u
XCS2B sumn samplen cap_cmim w=25.8u l=25.8u

* input plates
XS1P inp  samplep p2 p2b vdd vss sw_tg
XS1N inn  samplen p2 p2b vdd vss sw_tg
XS2P vcmo samplep p1 p1b vdd vss sw_tg
XS2N vcmo samplen p1 p1b vdd vss sw_tg

* summing plates
XS3P sump vcmi p2e vss sw_n
XS3N sumn vcmi p2e vss sw_n

* ----------------------------------------------------------------------------
* Crossing switches
* ----------------------------------------------------------------------------
* q high (inp above inn) crosses the plates, so outp - outn stays positive.
XG1 straight p1e qb vdd vss sg13g2_and2_1
XG2 crossed  p1e q  vdd vss sg13g2_and2_1
XS4P sump virtp straight vss sw_n
XS4N sumn virtn straight vss sw_n
XS5P sump virtn crossed  vss sw_n
XS5N sumn virtp crossed  vss sw_n

* ----------------------------------------------------------------------------
* Feedback capacitors Cf and their reset
* ----------------------------------------------------------------------------
XCF1A virtp outn cap_cmim w=25.8u l=25.8u
XCF1B virtp outn cap_cmim w=25.8u l=25.8u
XCF2A virtn outp cap_cmim w=25.8u l=25.8u
XCF2B virtn outp cap_cmim w=25.8u l=25.8u

* Cf resets to (vcmi, vcmo): summing nodes to vcmi, outputs shorted under the CMFB.
XS6P virtp vcmi p2e vss sw_n
XS6N virtn vcmi p2e vss sw_n
XS7  outp outn p2 p2b vdd vss sw_tg

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
XA   virtp virtn outp outn cmfb vbp vbpc vbnc vbn vdd vss ota_fc
XCM  outp outn cmfb vcmo vbn p1 p1b p2 p2b vdd vss cmfb_sc

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XW1 samplep vss cparasitic C=20f
XW2 samplen vss cparasitic C=20f
XW3 sump vss cparasitic C=20f
XW4 sumn vss cparasitic C=20f
XW5 virtp vss cparasitic C=20f
XW6 virtn vss cparasitic C=20f

.ends sign_stage
