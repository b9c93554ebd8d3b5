*-----------------------------------------------------------------------------
* ocavo_drive.spice  Top cell of the chopped class-AB SAR driver
*-----------------------------------------------------------------------------

.subckt ocavo_drive inp inn vcm en chop track reset trim4 trim3 trim2 trim1 trim0 half1 half0
+ dacp dacn cmpp cmpn vdd vss

xbias    en ibamp ibtrim ibcm vdd vss bias
xchop    ap an chop en sp sn vdd vss chopper
xamp     sp sn outp outn cmc ibamp ibtrim en trim4 trim3 trim2 trim1 trim0 half1 half0 vdd vss amplifier
xcmfb    outp outn vcm cmc ibcm en vdd vss cmfb
xsampler inp inn ap an sp sn outp outn vcm track reset dacp dacn cmpp cmpn vdd vss sampler

* wire estimates
cwsp     sp   vss 15f   $ wire estimate
cwsn     sn   vss 15f   $ wire estimate
cwop     outp vss 30f   $ wire estimate
cwon     outn vss 30f   $ wire estimate
.ends ocavo_drive
