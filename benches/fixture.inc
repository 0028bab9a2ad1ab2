* sadmpd fixture: bias, reference, photodiode, ADC load and the channel
* the chip's bias block
.include biasfix.inc
vref   refs  0 1.2
rref   refs  ref 10k
iph    pd    0 {iph}
cpd    pd    0 10p
cadc   out   0 2p

xdut avdd 0 dvdd ibias ref pd out en trim5 trim4 trim3 trim2 trim1 trim0 sadmpd
