* sadmpd fixture: bias, reference, photodiode, ADC load and the channel
vbsup  bsup  0 {vdd}
ibias  bsup  ibias 10u
rbias  bsup  ibias 10Meg
* the bias line from the chip's bias block
cbias  ibias 0     1p
vref   refs  0 1.2
rref   refs  ref 10k
iph    pd    0 {iph}
cpd    pd    0 10p
cadc   out   0 2p

xdut avdd 0 dvdd ibias ref pd out en trim5 trim4 trim3 trim2 trim1 trim0 sadmpd
