alpen-beam bridge supply through a package with the array's decoupling
* ============================================================================
* supply.spice  vddh at the pad, package and shared decoupling
* ============================================================================

* Package and shared decoupling per channel, at the limits of the supply
* requirement (Bridge supply, section 1). The array supply ahead of the
* package is {vddh}.
.param l_package  = 2n
.param r_package  = 0.3
.param c_shared   = 200p
.param esr_shared = 1
.param period     = 250n
.param fired      = 12

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Ground is node 0 itself. A 0 V source in its place, in series with the
* decoupling, stopped the run at its first step with 'timestep too small'.
Vdd       vdd       0    {vdd}
Vsupply   supply    0    {vddh}

* package from the array supply to the pad, and the decoupling at the pad
Rpackage  supply    package  {r_package}
Lpackage  package   vddh     {l_package}
Cshared   vddh      shared   {c_shared}
Rshared   shared    0        {esr_shared}

* ----------------------------------------------------------------------------
* Drive pattern
* ----------------------------------------------------------------------------

* Twelve fired periods from rest, then two skipped ones. Period k starts at
* 20 ns + k * 250 ns, A high in its first half and B in its second.
Vsrc_a   src_a    0    pulse(0 {vdd} 20n 5n 5n 120n {period} {fired})
Vsrc_b   src_b    0    pulse(0 {vdd} 145n 5n 5n 120n {period} {fired})
Rsrc_a   src_a    in_a  1k
Rsrc_b   src_b    in_b  1k
Xbuf_a   drive_a  in_a  vdd  0    sg13g2_buf_2
Xbuf_b   drive_b  in_b  vdd  0    sg13g2_buf_2

* ----------------------------------------------------------------------------
* Gate driver, bridge and transducer
* ----------------------------------------------------------------------------

Xdriver  drive_a drive_b pa na pb nb vdd vddh 0 gate_driver
Xbridge  pa na pb nb outp outn vddh 0 hbridge

* Butterworth-Van Dyke model, series resonance 4.0 MHz, Q 5
Cclamp   outp     outn  10p
Rmotion  outp     mot1  500
Lmotion  mot1     mot2  99.5u
Cmotion  mot2     outn  15.9p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(pa) v(na) v(pb) v(nb) v(outp) v(outn) v(vddh)
tran 20p 3550n 0 100p
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata supply_gates.txt v(pa) v(na) v(pb) v(nb) v(outp) v(outn) v(vddh)
.endc

.end
