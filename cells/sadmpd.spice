* sadmpd: monitor-photodiode transimpedance channel with its trim register, top level
.include sadmpd_core.spice

* The gain and trim pins reach the channel through the register's select: the pins
* themselves while sel = 0 (after rstb), the stored word once sel = 1. The register
* runs on dvdd and returns to avss. en goes straight to the channel.
.subckt sadmpd avdd avss dvdd ibias ref pd out en gain trim5 trim4 trim3 trim2 trim1 trim0
+ rstb csb sclk sdi sdo
xreg  rstb csb sclk sdi sdo gain trim5 trim4 trim3 trim2 trim1 trim0
+     gain_r trim5_r trim4_r trim3_r trim2_r trim1_r trim0_r dvdd avss sadmpd_reg
xcore avdd avss dvdd ibias ref pd out en gain_r trim5_r trim4_r trim3_r trim2_r trim1_r trim0_r
+     oa oa sadmpd_core
.ends sadmpd
