MALOR input-referred noise, high range, 1 to 300 MHz
.include lib/fixture.spice
.include lib/photodiode.spice
.options sparse

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vrng rng 0 0
xdut iin outp outn rng vdd 0 vpd fixture
xpd vpd iin photodiode
imean vpd iin dc 10u ac 1

.control
noise v(outp,outn) imean dec 50 1meg 300meg
setplot noise2
let noise_hi_na = inoise_total * 1e9
let noise_out_uv = onoise_total * 1e6
print noise_hi_na noise_out_uv

* Densities for the datasheet
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt inoise_spectrum onoise_spectrum
.endc
.end
