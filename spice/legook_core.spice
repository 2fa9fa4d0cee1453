* Legook core: driver, four cascode cells and the lines between them

.subckt legook_core din dout col vb_drv vcc_drv vb_pa vcb sw_n vcc_pa vcc gnd

* DRIVER
Xdriver din dout vb_drv vcc_drv gnd legook_driver
Xcmid dout gnd cap_cmim w=12.5e-6 l=12.5e-6 m=1
* de-Qs the interstage, which keeps mu above 1 below the band
Xrmid dout vcc_drv gnd rppd w=1e-6 l=1.11e-6 m=1 b=0

* INPUT TREE, 6 um TopMetal2 lines; d is twice the drawn length
Xldrv dout dt gnd inductor2 w=6e-6 s=4e-6 d=18e-6 nr_r=1
Xldt12 dt12 dt gnd inductor2 w=6e-6 s=4e-6 d=106e-6 nr_r=1
Xldt34 dt34 dt gnd inductor2 w=6e-6 s=4e-6 d=106e-6 nr_r=1
Xld1 cin1 dt12 gnd inductor2 w=6e-6 s=4e-6 d=57.8e-6 nr_r=1
Xld2 cin2 dt12 gnd inductor2 w=6e-6 s=4e-6 d=57.8e-6 nr_r=1
Xld3 cin3 dt34 gnd inductor2 w=6e-6 s=4e-6 d=57.8e-6 nr_r=1
Xld4 cin4 dt34 gnd inductor2 w=6e-6 s=4e-6 d=57.8e-6 nr_r=1

* POWER CELLS
Xcell1 cin1 col1 vcc_pa vb_pa vcb sw_n vcc gnd legook_pa_cell
Xcell2 cin2 col2 vcc_pa vb_pa vcb sw_n vcc gnd legook_pa_cell
Xcell3 cin3 col3 vcc_pa vb_pa vcb sw_n vcc gnd legook_pa_cell
Xcell4 cin4 col4 vcc_pa vb_pa vcb sw_n vcc gnd legook_pa_cell

* OUTPUT TREE, 4 um TopMetal2 lines
Xlc1 col1 col12 gnd inductor2 w=4e-6 s=2e-6 d=61.8e-6 nr_r=1
Xlc2 col2 col12 gnd inductor2 w=4e-6 s=2e-6 d=61.8e-6 nr_r=1
Xlc3 col3 col34 gnd inductor2 w=4e-6 s=2e-6 d=61.8e-6 nr_r=1
Xlc4 col4 col34 gnd inductor2 w=4e-6 s=2e-6 d=61.8e-6 nr_r=1
Xlcol12 col12 colr gnd inductor2 w=4e-6 s=2e-6 d=87.35e-6 nr_r=1
Xlcol34 col34 colr gnd inductor2 w=4e-6 s=2e-6 d=87.35e-6 nr_r=1
Xltrunk colr col gnd inductor2 w=4e-6 s=2e-6 d=213.6e-6 nr_r=1
.ends legook_core
