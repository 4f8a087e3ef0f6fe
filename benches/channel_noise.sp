* channel noise factor of one finger of each core device at the core's own bias

* The model bench fills in every .param below from res_core's operating point and its drawn fingers. Each
* device stands alone with source and bulk grounded, its drain held through a 0 V meter whose current a 1 ohm
* transresistance turns into a voltage, so the output noise is the drain's short-circuit noise current.

.param vgs_m1 = 0.45
.param vds_m1 = 0.2
.param w_m1 = 5u
.param l_m1 = 0.13u
.param vgs_level = 0.6
.param vds_level = 0.45
.param w_level = 2u
.param l_level = 1u
.param vsg_m2 = 0.6
.param vsd_m2 = 0.8
.param w_m2 = 10u
.param l_m2 = 0.13u
.param vsg_mx = 0.5
.param vsd_mx = 0.4
.param w_mx = 4u
.param l_mx = 0.5u
.param vsg_my1 = 0.5
.param vsd_my1 = 0.2
.param w_my1 = 4u
.param l_my1 = 0.5u

* nmos: M1 and the level shift's source
vg_m1 g_m1 0 dc {vgs_m1} ac 1
vd_m1 hold_m1 0 dc {vds_m1}
vsense_m1 hold_m1 d_m1 dc 0
xm1 d_m1 g_m1 0 0 sg13_lv_nmos w={w_m1} l={l_m1} ng=1 m=1
hout_m1 out_m1 0 vsense_m1 1

vg_level g_level 0 dc {vgs_level} ac 1
vd_level hold_level 0 dc {vds_level}
vsense_level hold_level d_level dc 0
xlevel d_level g_level 0 0 sg13_lv_nmos w={w_level} l={l_level} ng=1 m=1
hout_level out_level 0 vsense_level 1

* pmos: M2 and the X and Y current sources, gate and drain below the grounded source
vg_m2 g_m2 0 dc {-vsg_m2} ac 1
vd_m2 hold_m2 0 dc {-vsd_m2}
vsense_m2 hold_m2 d_m2 dc 0
xm2 d_m2 g_m2 0 0 sg13_lv_pmos w={w_m2} l={l_m2} ng=1 m=1
hout_m2 out_m2 0 vsense_m2 1

vg_mx g_mx 0 dc {-vsg_mx} ac 1
vd_mx hold_mx 0 dc {-vsd_mx}
vsense_mx hold_mx d_mx dc 0
xmx d_mx g_mx 0 0 sg13_lv_pmos w={w_mx} l={l_mx} ng=1 m=1
hout_mx out_mx 0 vsense_mx 1

vg_my1 g_my1 0 dc {-vsg_my1} ac 1
vd_my1 hold_my1 0 dc {-vsd_my1}
vsense_my1 hold_my1 d_my1 dc 0
xmy1 d_my1 g_my1 0 0 sg13_lv_pmos w={w_my1} l={l_my1} ng=1 m=1
hout_my1 out_my1 0 vsense_my1 1

.control
set wr_singlescale
set wr_vecnames
op
echo probes devices
print @n.xm1.nsg13_lv_nmos[gm]
print @n.xlevel.nsg13_lv_nmos[gm]
print @n.xm1.nsg13_lv_nmos[ids]
print @n.xlevel.nsg13_lv_nmos[ids]
print @n.xm2.nsg13_lv_pmos[gm]
print @n.xmx.nsg13_lv_pmos[gm]
print @n.xmy1.nsg13_lv_pmos[gm]
print @n.xm2.nsg13_lv_pmos[ids]
print @n.xmx.nsg13_lv_pmos[ids]
print @n.xmy1.nsg13_lv_pmos[ids]
destroy all

* three points about 434 MHz for each device
noise v(out_m1) vg_m1 lin 3 412meg 456meg
setplot previous
wrdata noise_m1.txt onoise_spectrum
noise v(out_level) vg_level lin 3 412meg 456meg
setplot previous
wrdata noise_level.txt onoise_spectrum
noise v(out_m2) vg_m2 lin 3 412meg 456meg
setplot previous
wrdata noise_m2.txt onoise_spectrum
noise v(out_mx) vg_mx lin 3 412meg 456meg
setplot previous
wrdata noise_mx.txt onoise_spectrum
noise v(out_my1) vg_my1 lin 3 412meg 456meg
setplot previous
wrdata noise_my1.txt onoise_spectrum
.endc

.end
