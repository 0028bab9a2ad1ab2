* sadmpd fixture: bias, reference, photodiode and ADC load
* the chip's bias block
.include biasfix.inc
vref   refs  0 1.2
rref   refs  ref 10k
iph    pd    0 {iph}
cpd    pd    0 10p
cadc   out   0 2p
