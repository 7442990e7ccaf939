USTIX DTC bench, coarse steps at 700, 800, 880 MHz, fine range and INL

* ============================================================================
* dtc.sp  Coarse steps, fine range, INL and supply current
* ============================================================================

* Written by benches/dtc_deck.py from benches/dtc_schedule.py. Edit those
* and run make benches/dtc.sp.

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vdtc vdtc 0 {vdd}
Vss  vss  0 0

* ----------------------------------------------------------------------------
* Eight phases through kit buffers
* ----------------------------------------------------------------------------
* The phases and DIV are smooth edges from B sources, which set no
* breakpoints. A PWL corner restarts the integration at a tenth of the last
* step, and the phases' corners took about a fifth of the time points.
Bp0 src0 0 V = u(time - 1.930714286e-09) * {vdd} / 2 * (1 + tanh(
+ pwl(time, 0.000000000e+00, 1.136821022e+01, 2.520199000e-07, 1.136821022e+01, 2.520201000e-07, 9.947183943e+00, 2.895199000e-07, 9.947183943e+00, 2.895201000e-07, 9.947183943e+00, 3.082699000e-07, 9.947183943e+00, 3.082701000e-07, 9.042894494e+00, 3.423608091e-07, 9.042894494e+00, 3.423610091e-07, 9.042894494e+00) *
+ sin(2 * pi * (pwl(time, 0.000000000e+00, -1.414000000e+00, 2.020000000e-09, 0.000000000e+00, 2.520200000e-07, 1.750000000e+02, 2.895200000e-07, 2.050000000e+02, 3.082700000e-07, 2.200000000e+02, 3.423609091e-07, 2.500000000e+02, 3.582500000e-07, 2.639824000e+02) - 0/8))))
Bp1 src1 0 V = u(time - 2.109285714e-09) * {vdd} / 2 * (1 + tanh(
+ pwl(time, 0.000000000e+00, 1.136821022e+01, 2.520199000e-07, 1.136821022e+01, 2.520201000e-07, 9.947183943e+00, 2.895199000e-07, 9.947183943e+00, 2.895201000e-07, 9.947183943e+00, 3.082699000e-07, 9.947183943e+00, 3.082701000e-07, 9.042894494e+00, 3.423608091e-07, 9.042894494e+00, 3.423610091e-07, 9.042894494e+00) *
+ sin(2 * pi * (pwl(time, 0.000000000e+00, -1.414000000e+00, 2.020000000e-09, 0.000000000e+00, 2.520200000e-07, 1.750000000e+02, 2.895200000e-07, 2.050000000e+02, 3.082700000e-07, 2.200000000e+02, 3.423609091e-07, 2.500000000e+02, 3.582500000e-07, 2.639824000e+02) - 1/8))))
Bp2 src2 0 V = u(time - 2.287857143e-09) * {vdd} / 2 * (1 + tanh(
+ pwl(time, 0.000000000e+00, 1.136821022e+01, 2.520199000e-07, 1.136821022e+01, 2.520201000e-07, 9.947183943e+00, 2.895199000e-07, 9.947183943e+00, 2.895201000e-07, 9.947183943e+00, 3.082699000e-07, 9.947183943e+00, 3.082701000e-07, 9.042894494e+00, 3.423608091e-07, 9.042894494e+00, 3.423610091e-07, 9.042894494e+00) *
+ sin(2 * pi * (pwl(time, 0.000000000e+00, -1.414000000e+00, 2.020000000e-09, 0.000000000e+00, 2.520200000e-07, 1.750000000e+02, 2.895200000e-07, 2.050000000e+02, 3.082700000e-07, 2.200000000e+02, 3.423609091e-07, 2.500000000e+02, 3.582500000e-07, 2.639824000e+02) - 2/8))))
Bp3 src3 0 V = u(time - 2.466428571e-09) * {vdd} / 2 * (1 + tanh(
+ pwl(time, 0.000000000e+00, 1.136821022e+01, 2.520199000e-07, 1.136821022e+01, 2.520201000e-07, 9.947183943e+00, 2.895199000e-07, 9.947183943e+00, 2.895201000e-07, 9.947183943e+00, 3.082699000e-07, 9.947183943e+00, 3.082701000e-07, 9.042894494e+00, 3.423608091e-07, 9.042894494e+00, 3.423610091e-07, 9.042894494e+00) *
+ sin(2 * pi * (pwl(time, 0.000000000e+00, -1.414000000e+00, 2.020000000e-09, 0.000000000e+00, 2.520200000e-07, 1.750000000e+02, 2.895200000e-07, 2.050000000e+02, 3.082700000e-07, 2.200000000e+02, 3.423609091e-07, 2.500000000e+02, 3.582500000e-07, 2.639824000e+02) - 3/8))))
Bp4 src4 0 V = u(time - 2.645000000e-09) * {vdd} / 2 * (1 + tanh(
+ pwl(time, 0.000000000e+00, 1.136821022e+01, 2.520199000e-07, 1.136821022e+01, 2.520201000e-07, 9.947183943e+00, 2.895199000e-07, 9.947183943e+00, 2.895201000e-07, 9.947183943e+00, 3.082699000e-07, 9.947183943e+00, 3.082701000e-07, 9.042894494e+00, 3.423608091e-07, 9.042894494e+00, 3.423610091e-07, 9.042894494e+00) *
+ sin(2 * pi * (pwl(time, 0.000000000e+00, -1.414000000e+00, 2.020000000e-09, 0.000000000e+00, 2.520200000e-07, 1.750000000e+02, 2.895200000e-07, 2.050000000e+02, 3.082700000e-07, 2.200000000e+02, 3.423609091e-07, 2.500000000e+02, 3.582500000e-07, 2.639824000e+02) - 4/8))))
Bp5 src5 0 V = u(time - 2.823571429e-09) * {vdd} / 2 * (1 + tanh(
+ pwl(time, 0.000000000e+00, 1.136821022e+01, 2.520199000e-07, 1.136821022e+01, 2.520201000e-07, 9.947183943e+00, 2.895199000e-07, 9.947183943e+00, 2.895201000e-07, 9.947183943e+00, 3.082699000e-07, 9.947183943e+00, 3.082701000e-07, 9.042894494e+00, 3.423608091e-07, 9.042894494e+00, 3.423610091e-07, 9.042894494e+00) *
+ sin(2 * pi * (pwl(time, 0.000000000e+00, -1.414000000e+00, 2.020000000e-09, 0.000000000e+00, 2.520200000e-07, 1.750000000e+02, 2.895200000e-07, 2.050000000e+02, 3.082700000e-07, 2.200000000e+02, 3.423609091e-07, 2.500000000e+02, 3.582500000e-07, 2.639824000e+02) - 5/8))))
Bp6 src6 0 V = u(time - 3.002142857e-09) * {vdd} / 2 * (1 + tanh(
+ pwl(time, 0.000000000e+00, 1.136821022e+01, 2.520199000e-07, 1.136821022e+01, 2.520201000e-07, 9.947183943e+00, 2.895199000e-07, 9.947183943e+00, 2.895201000e-07, 9.947183943e+00, 3.082699000e-07, 9.947183943e+00, 3.082701000e-07, 9.042894494e+00, 3.423608091e-07, 9.042894494e+00, 3.423610091e-07, 9.042894494e+00) *
+ sin(2 * pi * (pwl(time, 0.000000000e+00, -1.414000000e+00, 2.020000000e-09, 0.000000000e+00, 2.520200000e-07, 1.750000000e+02, 2.895200000e-07, 2.050000000e+02, 3.082700000e-07, 2.200000000e+02, 3.423609091e-07, 2.500000000e+02, 3.582500000e-07, 2.639824000e+02) - 6/8))))
Bp7 src7 0 V = u(time - 3.180714286e-09) * {vdd} / 2 * (1 + tanh(
+ pwl(time, 0.000000000e+00, 1.136821022e+01, 2.520199000e-07, 1.136821022e+01, 2.520201000e-07, 9.947183943e+00, 2.895199000e-07, 9.947183943e+00, 2.895201000e-07, 9.947183943e+00, 3.082699000e-07, 9.947183943e+00, 3.082701000e-07, 9.042894494e+00, 3.423608091e-07, 9.042894494e+00, 3.423610091e-07, 9.042894494e+00) *
+ sin(2 * pi * (pwl(time, 0.000000000e+00, -1.414000000e+00, 2.020000000e-09, 0.000000000e+00, 2.520200000e-07, 1.750000000e+02, 2.895200000e-07, 2.050000000e+02, 3.082700000e-07, 2.200000000e+02, 3.423609091e-07, 2.500000000e+02, 3.582500000e-07, 2.639824000e+02) - 7/8))))
Xbp0 src0 vss vss vdd vdd p0 sky130_fd_sc_hd__buf_2
Xbp1 src1 vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2
Xbp2 src2 vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2
Xbp3 src3 vss vss vdd vdd p3 sky130_fd_sc_hd__buf_2
Xbp4 src4 vss vss vdd vdd p4 sky130_fd_sc_hd__buf_2
Xbp5 src5 vss vss vdd vdd p5 sky130_fd_sc_hd__buf_2
Xbp6 src6 vss vss vdd vdd p6 sky130_fd_sc_hd__buf_2
Xbp7 src7 vss vss vdd vdd p7 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* DIV high three cycles of five, at the divider's clock-to-output
* ----------------------------------------------------------------------------
Bdiv divs 0 V = {vdd} / 2 * (1 + tanh(5.000000000e+10 *
+ pwl(time, 0.000000000e+00, -2.391428571e-09, 2.391428571e-09, 0.000000000e+00, 4.534285714e-09, 2.142857143e-09, 6.677142857e-09, 0.000000000e+00, 8.105714286e-09, -1.428571429e-09, 9.534285714e-09, 0.000000000e+00, 1.167714286e-08, 2.142857143e-09, 1.382000000e-08, 0.000000000e+00, 1.524857143e-08, -1.428571429e-09, 1.667714286e-08, 0.000000000e+00, 1.882000000e-08, 2.142857143e-09, 2.096285714e-08, 0.000000000e+00, 2.239142857e-08, -1.428571429e-09, 2.382000000e-08, 0.000000000e+00, 2.596285714e-08, 2.142857143e-09, 2.810571429e-08, 0.000000000e+00, 2.953428571e-08, -1.428571429e-09, 3.096285714e-08, 0.000000000e+00, 3.310571429e-08, 2.142857143e-09, 3.524857143e-08, 0.000000000e+00, 3.667714286e-08, -1.428571429e-09, 3.810571429e-08, 0.000000000e+00, 4.024857143e-08, 2.142857143e-09, 4.239142857e-08, 0.000000000e+00, 4.382000000e-08, -1.428571429e-09, 4.524857143e-08, 0.000000000e+00, 4.739142857e-08, 2.142857143e-09, 4.953428571e-08, 0.000000000e+00, 5.096285714e-08, -1.428571429e-09, 5.239142857e-08, 0.000000000e+00, 5.453428571e-08, 2.142857143e-09, 5.667714286e-08, 0.000000000e+00, 5.810571429e-08, -1.428571429e-09, 5.953428571e-08, 0.000000000e+00, 6.167714286e-08, 2.142857143e-09, 6.382000000e-08, 0.000000000e+00, 6.524857143e-08, -1.428571429e-09, 6.667714286e-08, 0.000000000e+00, 6.882000000e-08, 2.142857143e-09, 7.096285714e-08, 0.000000000e+00, 7.239142857e-08, -1.428571429e-09, 7.382000000e-08, 0.000000000e+00, 7.596285714e-08, 2.142857143e-09, 7.810571429e-08, 0.000000000e+00, 7.953428571e-08, -1.428571429e-09, 8.096285714e-08, 0.000000000e+00, 8.310571429e-08, 2.142857143e-09, 8.524857143e-08, 0.000000000e+00, 8.667714286e-08, -1.428571429e-09, 8.810571429e-08, 0.000000000e+00, 9.024857143e-08, 2.142857143e-09, 9.239142857e-08, 0.000000000e+00, 9.382000000e-08, -1.428571429e-09, 9.524857143e-08, 0.000000000e+00, 9.739142857e-08, 2.142857143e-09, 9.953428571e-08, 0.000000000e+00, 1.009628571e-07, -1.428571429e-09, 1.023914286e-07, 0.000000000e+00, 1.045342857e-07, 2.142857143e-09, 1.066771429e-07, 0.000000000e+00, 1.081057143e-07, -1.428571429e-09, 1.095342857e-07, 0.000000000e+00, 1.116771429e-07, 2.142857143e-09, 1.138200000e-07, 0.000000000e+00, 1.152485714e-07, -1.428571429e-09, 1.166771429e-07, 0.000000000e+00, 1.188200000e-07, 2.142857143e-09, 1.209628571e-07, 0.000000000e+00, 1.223914286e-07, -1.428571429e-09, 1.238200000e-07, 0.000000000e+00, 1.259628571e-07, 2.142857143e-09, 1.281057143e-07, 0.000000000e+00, 1.295342857e-07, -1.428571429e-09, 1.309628571e-07, 0.000000000e+00, 1.331057143e-07, 2.142857143e-09, 1.352485714e-07, 0.000000000e+00, 1.366771429e-07, -1.428571429e-09, 1.381057143e-07, 0.000000000e+00, 1.402485714e-07, 2.142857143e-09, 1.423914286e-07, 0.000000000e+00, 1.438200000e-07, -1.428571429e-09, 1.452485714e-07, 0.000000000e+00, 1.473914286e-07, 2.142857143e-09, 1.495342857e-07, 0.000000000e+00, 1.509628571e-07, -1.428571429e-09, 1.523914286e-07, 0.000000000e+00, 1.545342857e-07, 2.142857143e-09, 1.566771429e-07, 0.000000000e+00, 1.581057143e-07, -1.428571429e-09, 1.595342857e-07, 0.000000000e+00, 1.616771429e-07, 2.142857143e-09, 1.638200000e-07, 0.000000000e+00, 1.652485714e-07, -1.428571429e-09, 1.666771429e-07, 0.000000000e+00, 1.688200000e-07, 2.142857143e-09, 1.709628571e-07, 0.000000000e+00, 1.723914286e-07, -1.428571429e-09, 1.738200000e-07, 0.000000000e+00, 1.759628571e-07, 2.142857143e-09, 1.781057143e-07, 0.000000000e+00, 1.795342857e-07, -1.428571429e-09, 1.809628571e-07, 0.000000000e+00, 1.831057143e-07, 2.142857143e-09, 1.852485714e-07, 0.000000000e+00, 1.866771429e-07, -1.428571429e-09, 1.881057143e-07, 0.000000000e+00, 1.902485714e-07, 2.142857143e-09, 1.923914286e-07, 0.000000000e+00, 1.938200000e-07, -1.428571429e-09, 1.952485714e-07, 0.000000000e+00, 1.973914286e-07, 2.142857143e-09, 1.995342857e-07, 0.000000000e+00, 2.009628571e-07, -1.428571429e-09, 2.023914286e-07, 0.000000000e+00, 2.045342857e-07, 2.142857143e-09, 2.066771429e-07, 0.000000000e+00, 2.081057143e-07, -1.428571429e-09, 2.095342857e-07, 0.000000000e+00, 2.116771429e-07, 2.142857143e-09, 2.138200000e-07, 0.000000000e+00, 2.152485714e-07, -1.428571429e-09, 2.166771429e-07, 0.000000000e+00, 2.188200000e-07, 2.142857143e-09, 2.209628571e-07, 0.000000000e+00, 2.223914286e-07, -1.428571429e-09, 2.238200000e-07, 0.000000000e+00, 2.259628571e-07, 2.142857143e-09, 2.281057143e-07, 0.000000000e+00, 2.295342857e-07, -1.428571429e-09, 2.309628571e-07, 0.000000000e+00, 2.331057143e-07, 2.142857143e-09, 2.352485714e-07, 0.000000000e+00, 2.366771429e-07, -1.428571429e-09, 2.381057143e-07, 0.000000000e+00, 2.402485714e-07, 2.142857143e-09, 2.423914286e-07, 0.000000000e+00, 2.438200000e-07, -1.428571429e-09, 2.452485714e-07, 0.000000000e+00, 2.473914286e-07, 2.142857143e-09, 2.495342857e-07, 0.000000000e+00, 2.509396429e-07, -1.405357143e-09, 2.523450000e-07, 0.000000000e+00, 2.542200000e-07, 1.875000000e-09, 2.560950000e-07, 0.000000000e+00, 2.573450000e-07, -1.250000000e-09, 2.585950000e-07, 0.000000000e+00, 2.604700000e-07, 1.875000000e-09, 2.623450000e-07, 0.000000000e+00, 2.635950000e-07, -1.250000000e-09, 2.648450000e-07, 0.000000000e+00, 2.667200000e-07, 1.875000000e-09, 2.685950000e-07, 0.000000000e+00, 2.698450000e-07, -1.250000000e-09, 2.710950000e-07, 0.000000000e+00, 2.729700000e-07, 1.875000000e-09, 2.748450000e-07, 0.000000000e+00, 2.760950000e-07, -1.250000000e-09, 2.773450000e-07, 0.000000000e+00, 2.792200000e-07, 1.875000000e-09, 2.810950000e-07, 0.000000000e+00, 2.823450000e-07, -1.250000000e-09, 2.835950000e-07, 0.000000000e+00, 2.854700000e-07, 1.875000000e-09, 2.873450000e-07, 0.000000000e+00, 2.885450000e-07, -1.200000000e-09, 2.897450000e-07, 0.000000000e+00, 2.916200000e-07, 1.875000000e-09, 2.934950000e-07, 0.000000000e+00, 2.947450000e-07, -1.250000000e-09, 2.959950000e-07, 0.000000000e+00, 2.978700000e-07, 1.875000000e-09, 2.997450000e-07, 0.000000000e+00, 3.009950000e-07, -1.250000000e-09, 3.022450000e-07, 0.000000000e+00, 3.041200000e-07, 1.875000000e-09, 3.059950000e-07, 0.000000000e+00, 3.072802273e-07, -1.285227273e-09, 3.085654545e-07, 0.000000000e+00, 3.102700000e-07, 1.704545455e-09, 3.119745455e-07, 0.000000000e+00, 3.131109091e-07, -1.136363636e-09, 3.142472727e-07, 0.000000000e+00, 3.159518182e-07, 1.704545455e-09, 3.176563636e-07, 0.000000000e+00, 3.187927273e-07, -1.136363636e-09, 3.199290909e-07, 0.000000000e+00, 3.216336364e-07, 1.704545455e-09, 3.233381818e-07, 0.000000000e+00, 3.244745455e-07, -1.136363636e-09, 3.256109091e-07, 0.000000000e+00, 3.273154545e-07, 1.704545455e-09, 3.290200000e-07, 0.000000000e+00, 3.301563636e-07, -1.136363636e-09, 3.312927273e-07, 0.000000000e+00, 3.329972727e-07, 1.704545455e-09, 3.347018182e-07, 0.000000000e+00, 3.358381818e-07, -1.136363636e-09, 3.369745455e-07, 0.000000000e+00, 3.386790909e-07, 1.704545455e-09, 3.403836364e-07, 0.000000000e+00, 3.414745455e-07, -1.090909091e-09, 3.425654545e-07, 0.000000000e+00, 3.442700000e-07, 1.704545455e-09, 3.459745455e-07, 0.000000000e+00, 3.471109091e-07, -1.136363636e-09, 3.482472727e-07, 0.000000000e+00, 3.499518182e-07, 1.704545455e-09, 3.516563636e-07, 0.000000000e+00, 3.527927273e-07, -1.136363636e-09, 3.539290909e-07, 0.000000000e+00, 3.556336364e-07, 1.704545455e-09, 3.573381818e-07, 0.000000000e+00, 3.582500000e-07, -9.118181818e-10)))
Xbdiv divs vss vss vdd vdd div sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Codes through kit buffers
* ----------------------------------------------------------------------------
* Each cycle's code is written one period after the previous launch, while
* that cycle's edge is still in flight, so the latches must hold it.
Vc3 cs3 0 pwl(
+ 0.0000n 0  60.5714n 0  60.6714n {vdd}  117.7143n {vdd}  117.8143n 0  272.0000n 0
+ 272.1000n {vdd}  284.5000n {vdd}  284.6000n 0  290.7500n 0  290.8500n {vdd}  303.2500n {vdd}
+ 303.3500n 0  326.4318n 0  326.5318n {vdd}  337.7955n {vdd}  337.8955n 0  343.4773n 0
+ 343.5773n {vdd})
Vc2 cs2 0 pwl(
+ 0.0000n 0  32.0000n 0  32.1000n {vdd}  60.5714n {vdd}  60.6714n 0  89.1429n 0
+ 89.2429n {vdd}  117.7143n {vdd}  117.8143n 0  265.7500n 0  265.8500n {vdd}  272.0000n {vdd}
+ 272.1000n 0  278.2500n 0  278.3500n {vdd}  284.5000n {vdd}  284.6000n 0  290.7500n 0
+ 290.8500n {vdd}  303.2500n {vdd}  303.3500n 0  320.7500n 0  320.8500n {vdd}  326.4318n {vdd}
+ 326.5318n 0  332.1136n 0  332.2136n {vdd}  337.7955n {vdd}  337.8955n 0  343.4773n 0
+ 343.5773n {vdd})
Vc1 cs1 0 pwl(
+ 0.0000n 0  17.7143n 0  17.8143n {vdd}  32.0000n {vdd}  32.1000n 0  46.2857n 0
+ 46.3857n {vdd}  60.5714n {vdd}  60.6714n 0  74.8571n 0  74.9571n {vdd}  89.1429n {vdd}
+ 89.2429n 0  103.4286n 0  103.5286n {vdd}  117.7143n {vdd}  117.8143n 0  259.5000n 0
+ 259.6000n {vdd}  284.5000n {vdd}  284.6000n 0  290.7500n 0  290.8500n {vdd}  303.2500n {vdd}
+ 303.3500n 0  315.0682n 0  315.1682n {vdd}  337.7955n {vdd}  337.8955n 0  343.4773n 0
+ 343.5773n {vdd})
Vc0 cs0 0 pwl(
+ 0.0000n 0  10.5714n 0  10.6714n {vdd}  17.7143n {vdd}  17.8143n 0  24.8571n 0
+ 24.9571n {vdd}  32.0000n {vdd}  32.1000n 0  39.1429n 0  39.2429n {vdd}  46.2857n {vdd}
+ 46.3857n 0  53.4286n 0  53.5286n {vdd}  60.5714n {vdd}  60.6714n 0  67.7143n 0
+ 67.8143n {vdd}  74.8571n {vdd}  74.9571n 0  82.0000n 0  82.1000n {vdd}  89.1429n {vdd}
+ 89.2429n 0  96.2857n 0  96.3857n {vdd}  103.4286n {vdd}  103.5286n 0  110.5714n 0
+ 110.6714n {vdd}  117.7143n {vdd}  117.8143n 0  253.2500n 0  253.3500n {vdd}  259.5000n {vdd}
+ 259.6000n 0  297.0000n 0  297.1000n {vdd}  303.2500n {vdd}  303.3500n 0  309.3864n 0
+ 309.4864n {vdd}  315.0682n {vdd}  315.1682n 0  349.1591n 0  349.2591n {vdd})
Vf7 fs7 0 pwl(
+ 0.0000n 0  210.5714n 0  210.6714n {vdd}  224.8571n {vdd}  224.9571n 0  232.0000n 0
+ 232.1000n {vdd}  239.1429n {vdd}  239.2429n 0)
Vf6 fs6 0 pwl(
+ 0.0000n 0  196.2857n 0  196.3857n {vdd}  210.5714n {vdd}  210.6714n 0  217.7143n 0
+ 217.8143n {vdd}  232.0000n {vdd}  232.1000n 0)
Vf5 fs5 0 pwl(
+ 0.0000n 0  182.0000n 0  182.1000n {vdd}  196.2857n {vdd}  196.3857n 0  203.4286n 0
+ 203.5286n {vdd}  210.5714n {vdd}  210.6714n 0  217.7143n 0  217.8143n {vdd}  224.8571n {vdd}
+ 224.9571n 0  232.0000n 0  232.1000n {vdd}  239.1429n {vdd}  239.2429n 0)
Vf4 fs4 0 pwl(
+ 0.0000n 0  167.7143n 0  167.8143n {vdd}  182.0000n {vdd}  182.1000n 0  189.1429n 0
+ 189.2429n {vdd}  196.2857n {vdd}  196.3857n 0  203.4286n 0  203.5286n {vdd}  210.5714n {vdd}
+ 210.6714n 0  217.7143n 0  217.8143n {vdd}  232.0000n {vdd}  232.1000n 0)
Vf3 fs3 0 pwl(
+ 0.0000n 0  153.4286n 0  153.5286n {vdd}  167.7143n {vdd}  167.8143n 0  174.8571n 0
+ 174.9571n {vdd}  182.0000n {vdd}  182.1000n 0  189.1429n 0  189.2429n {vdd}  196.2857n {vdd}
+ 196.3857n 0  203.4286n 0  203.5286n {vdd}  210.5714n {vdd}  210.6714n 0  217.7143n 0
+ 217.8143n {vdd}  224.8571n {vdd}  224.9571n 0  232.0000n 0  232.1000n {vdd}  239.1429n {vdd}
+ 239.2429n 0)
Vf2 fs2 0 pwl(
+ 0.0000n 0  139.1429n 0  139.2429n {vdd}  153.4286n {vdd}  153.5286n 0  160.5714n 0
+ 160.6714n {vdd}  167.7143n {vdd}  167.8143n 0  174.8571n 0  174.9571n {vdd}  182.0000n {vdd}
+ 182.1000n 0  189.1429n 0  189.2429n {vdd}  196.2857n {vdd}  196.3857n 0  203.4286n 0
+ 203.5286n {vdd}  210.5714n {vdd}  210.6714n 0  217.7143n 0  217.8143n {vdd}  232.0000n {vdd}
+ 232.1000n 0)
Vf1 fs1 0 pwl(
+ 0.0000n 0  124.8571n 0  124.9571n {vdd}  139.1429n {vdd}  139.2429n 0  146.2857n 0
+ 146.3857n {vdd}  153.4286n {vdd}  153.5286n 0  160.5714n 0  160.6714n {vdd}  167.7143n {vdd}
+ 167.8143n 0  174.8571n 0  174.9571n {vdd}  182.0000n {vdd}  182.1000n 0  189.1429n 0
+ 189.2429n {vdd}  196.2857n {vdd}  196.3857n 0  203.4286n 0  203.5286n {vdd}  210.5714n {vdd}
+ 210.6714n 0  217.7143n 0  217.8143n {vdd}  224.8571n {vdd}  224.9571n 0  232.0000n 0
+ 232.1000n {vdd}  239.1429n {vdd}  239.2429n 0)
Vf0 fs0 0 pwl(
+ 0.0000n 0  117.7143n 0  117.8143n {vdd}  124.8571n {vdd}  124.9571n 0  132.0000n 0
+ 132.1000n {vdd}  139.1429n {vdd}  139.2429n 0  146.2857n 0  146.3857n {vdd}  153.4286n {vdd}
+ 153.5286n 0  160.5714n 0  160.6714n {vdd}  167.7143n {vdd}  167.8143n 0  174.8571n 0
+ 174.9571n {vdd}  182.0000n {vdd}  182.1000n 0  189.1429n 0  189.2429n {vdd}  196.2857n {vdd}
+ 196.3857n 0  203.4286n 0  203.5286n {vdd}  210.5714n {vdd}  210.6714n 0  217.7143n 0
+ 217.8143n {vdd}  232.0000n {vdd}  232.1000n 0)
Xbc3 cs3 vss vss vdd vdd csel3 sky130_fd_sc_hd__buf_2
Xbc2 cs2 vss vss vdd vdd csel2 sky130_fd_sc_hd__buf_2
Xbc1 cs1 vss vss vdd vdd csel1 sky130_fd_sc_hd__buf_2
Xbc0 cs0 vss vss vdd vdd csel0 sky130_fd_sc_hd__buf_2
Xbf7 fs7 vss vss vdd vdd fsel7 sky130_fd_sc_hd__buf_2
Xbf6 fs6 vss vss vdd vdd fsel6 sky130_fd_sc_hd__buf_2
Xbf5 fs5 vss vss vdd vdd fsel5 sky130_fd_sc_hd__buf_2
Xbf4 fs4 vss vss vdd vdd fsel4 sky130_fd_sc_hd__buf_2
Xbf3 fs3 vss vss vdd vdd fsel3 sky130_fd_sc_hd__buf_2
Xbf2 fs2 vss vss vdd vdd fsel2 sky130_fd_sc_hd__buf_2
Xbf1 fs1 vss vss vdd vdd fsel1 sky130_fd_sc_hd__buf_2
Xbf0 fs0 vss vss vdd vdd fsel0 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* DTC under test, FB into the TDC input and the logic clock buffer
* ----------------------------------------------------------------------------
Xdut vdtc vss div p7 p6 p5 p4 p3 p2 p1 p0 csel3 csel2 csel1 csel0
+ fsel7 fsel6 fsel5 fsel4 fsel3 fsel2 fsel1 fsel0 fb dtc
Xtdc vdd vss fb tdcin phase_rx
Xckb vdd vss fb ckin phase_rx
Cw_fb fb vss 5f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.save v(p0) v(div) v(fb) v(csel3) v(csel2) v(csel1) v(csel0)
+ v(fsel7) v(fsel6) v(fsel5) v(fsel4) v(fsel3) v(fsel2) v(fsel1) v(fsel0) i(vdtc)
.options method=trap reltol=1e-4 klu bypass=1
* The 10 ps step limit stops a step from outgrowing the next phase edge,
* which halves the rejected steps and saves more than the added points.
.control
set num_threads=1
tran 10p 358.2500n 0 10p
set wr_singlescale
set wr_vecnames
wrdata dtc.dat v(p0) v(div) v(fb) v(csel3) v(csel2) v(csel1) v(csel0)
+ v(fsel7) v(fsel6) v(fsel5) v(fsel4) v(fsel3) v(fsel2) v(fsel1) v(fsel0) i(vdtc)
quit
.endc

.end
