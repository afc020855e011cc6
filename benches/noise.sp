* HACIF noise at 80 MHz referred to the source
.include ../src/hacif.sp

* supply and pins
vdd vdd 0 {vdd}
.include pins.inc

* mixer stand-in: 1 kOhm differential, balanced about ground by a noiseless inverter
vsrc sp sn dc 0 ac 1
esrc sn 0 sp 0 -1
rsp sp inp 500
rsn sn inn 500

* filter
xdut inp inn outp outn vctr ibias q0 q1 q2 calen r1clk r2clk vdd 0 hacif
.include nodeset.inc

.control
.include tune.inc

* .noise at the centre, referred to the 1 V differential source
noise v(outp,outn) vsrc lin 3 79meg 81meg
setplot previous
let vn_nv = inoise_spectrum[1]*1e9
let vout_nv = onoise_spectrum[1]*1e9
print vn_nv vout_nv

* density over 40 to 120 MHz, for the datasheet
noise v(outp,outn) vsrc lin 161 40meg 120meg
setplot previous
wrdata noise_density.txt inoise_spectrum onoise_spectrum
.endc
.end
