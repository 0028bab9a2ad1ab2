* sadmpd loop harness: the channel with its loop opened between oa and the force input fbo
.include pins.inc
.include fixture.inc

xdut avdd 0 dvdd ibias ref pd out en gain trim5 trim4 trim3 trim2 trim1 trim0 oa fbo sadmpd_core
