* sadmpd fixture: bias, reference, photodiode, ADC load and the channel
* The chip's bias block is a mirror on avdd, so bsup follows avdd and the 10 uA runs
* out of headroom within about 0.15 V of bsup. An ideal source would push the pin far
* above a supply that is still ramping.
ebsup  bsup  0 avdd 0 1
bbias  bsup  ibias i = 5u * (1 + tanh((v(bsup, ibias) - 0.15) / 0.05))
rbias  bsup  ibias 10Meg
* the bias line from the chip's bias block
cbias  ibias 0     1p
vref   refs  0 1.2
rref   refs  ref 10k
iph    pd    0 {iph}
cpd    pd    0 10p
cadc   out   0 2p

xdut avdd 0 dvdd ibias ref pd out en trim5 trim4 trim3 trim2 trim1 trim0 sadmpd
