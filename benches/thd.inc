* Distortion measurement, for a deck that drives the floating input source iin
* with sin(0 5u 2.4meg) and has included hold.inc and trim.inc. It writes
* thd_setup.txt, thd_dc.dat and thd_tran.dat for benches/thd.tcl.
* Keep every $ reference inside double quotes: in an included file ngspice
* takes a blank and a $ outside quotes for the start of a comment.
.control
setplot const
let thd_frequency = 2.4e6
let thd_peak = 5e-6
let thd_points = 128
let thd_settle_periods = 4
let thd_periods = 2
let thd_order = 7
let thd_step = 1 / (thd_frequency * thd_points)
let thd_settle = thd_settle_periods / thd_frequency
let thd_stop = thd_settle + thd_periods / thd_frequency
let thd_max = thd_step / 4
let thd_low = -thd_peak
let thd_dc_step = thd_peak / 50
echo "frequency $&thd_frequency" > thd_setup.txt
echo "peak $&thd_peak" >> thd_setup.txt
echo "settle $&thd_settle" >> thd_setup.txt
echo "step $&thd_step" >> thd_setup.txt
echo "periods $&thd_periods" >> thd_setup.txt
echo "order $&thd_order" >> thd_setup.txt

* static transfer for the polynomial fit
dc iin $&thd_low $&thd_peak $&thd_dc_step
let idiff = i(voutp) - i(voutn)
wrdata thd_dc.dat idiff

* settled window on the fixed step
tran $&thd_step $&thd_stop $&thd_settle $&thd_max
linearize
let idiff = i(voutp) - i(voutn)
wrdata thd_tran.dat idiff
.endc
