* The cells of bench function
* amplifier, extracted by the project
* amplifier
.subckt amplifier sp sn outp outn
.ends
* bias
.subckt bias en ibamp
.ends
* chopper
.subckt chopper ap an chop sp sn
.ends
* cmfb
.subckt cmfb outp outn vcm cmc
.ends
* sampler
.subckt sampler inp inn ap an
.ends
