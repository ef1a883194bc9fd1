abovefloor main function from power-up, chopped photocurrent in both ranges

Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1
Cdecouple vdd 0 100n
Vref ref 0 0.5
Rref ref vref 50
Cdiode iin 0 10p
Xdut vdd 0 iin vref range_low out abovefloor
Cadc out 0 5p

* RANGE PIN
* High range until 250 us, then the microcontroller raises range_low with a 20 ns edge.
Vrange range_src 0 pwl(0 0 250u 0 250.02u {vdd})
Rrange range_src range_low 100

* CHOPPED PHOTOCURRENT
* 90% of full scale, 50 us lit and 50 us dark, 200 ns edges. High range from 40 us, low range from 280 us.
Iphoto 0 iin pwl(
+ 0 0 40u 0 40.2u 270n 90u 270n 90.2u 0 140u 0 140.2u 270n 190u 270n 190.2u 0
+ 280u 0 280.2u 27u 330u 27u 330.2u 0 380u 0 380.2u 27u 430u 27u 430.2u 0)

.include design/abovefloor.sp

.control
save v(out) v(range_low) v(xdut.tia_out)
tran 20n 480u 0 100n uic

* Settled levels at the end of the second lit and dark halves of each range
meas tran lit_high avg v(out) from=185u to=190u
meas tran dark_high avg v(out) from=235u to=240u
meas tran lit_low avg v(out) from=425u to=430u
meas tran dark_low avg v(out) from=475u to=480u

let gain_high = (dark_high - lit_high) / (270n * 1meg)
let gain_low = (dark_low - lit_low) / (27u * 10k)
echo "gain_high_ratio = $&gain_high"
echo "gain_low_ratio = $&gain_low"
echo "dark_high_v = $&dark_high"
echo "lit_low_v = $&lit_low"
.endc
.end
