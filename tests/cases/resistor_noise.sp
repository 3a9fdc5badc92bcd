thermal noise of the kit's poly resistors in .noise
* Each resistor is fed by a 1 A ac current, so v(n) is its impedance and its output noise must be
* 4kTR. models.inc is written beside this deck by the test, with the kit's typical corner.
.include models.inc
.temp 27

ippd 0 nppd dc 0 ac 1
xppd nppd 0 0 rppd w=1u l=38.651u b=0
ihigh 0 nhigh dc 0 ac 1
xhigh nhigh 0 0 rhigh w=0.5u l=68u b=0

.control
set num_threads=1
ac lin 1 1meg 1meg
let r = mag(v(nppd))
echo "ppd r = $&r"
let r = mag(v(nhigh))
echo "high r = $&r"
noise v(nppd) ippd lin 1 1meg 1meg
setplot noise1
let density = mean(onoise_spectrum)
echo "ppd density = $&density"
noise v(nhigh) ihigh lin 1 1meg 1meg
setplot noise2
let density = mean(onoise_spectrum)
echo "high density = $&density"
.endc
.end
