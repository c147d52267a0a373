MALOR input-referred noise, high range, 1 to 300 MHz
.include lib/fixture.spice
.include lib/photodiode.spice
.options sparse

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vrng rng 0 0
xdut iin outp outn rng vdd 0 vpd up down fixture
xpd vpd iin photodiode
imean vpd iin dc 10u ac 1

.control
* The decade sweep stops at its last point below 300 MHz (288.4 MHz), so a second sweep covers the rest.
noise v(outp,outn) imean dec 50 1meg 300meg
setplot noise2
set input_low = "$&inoise_total"
set output_low = "$&onoise_total"
setplot noise1
let last = real(frequency[length(frequency) - 1])
noise v(outp,outn) imean lin 2 $&last 300meg
let noise_hi_na = sqrt($input_low^2 + inoise_total^2) * 1e9
let noise_out_uv = sqrt($output_low^2 + onoise_total^2) * 1e6
print noise_hi_na noise_out_uv

* Densities for the datasheet
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt inoise_spectrum onoise_spectrum
.endc
.end
