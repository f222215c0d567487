* ref_noise bench: noise of the reference path's stages at the instants of the sampling edge
* ============================================================================
* ref_noise.sp                      Reference path noise at its edges
* ============================================================================

.include ../spice/ref_buffer.sp

.param aj=1.2e-15 pj=88n
.param vin=0.33 vb=0.35 vs=0.35 vp=0.35

* Every node carries 10 GOhm to ground, as in the loop runs.
.options rshunt=1e10

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
* As in the ref_buffer bench, with the source at the level that ref_in has
* when the stage under test crosses vdd/2 on the sampling edge. The next
* stages are left out: with their nodes held, the stages' noise currents
* and drive do not depend on them, and the sampler's dummy made the
* operating point singular with samp held at mid-rail.

Vdd         vdd 0           {vdd}
Vsrc        src 0           DC {vin} AC 1
Rsrc        src ref_in      50
Xref        vdd 0 ref_in clk_ref samp ref_buffer
Cw_samp     samp 0          {wire_cap}

* ----------------------------------------------------------------------------
* Held path nodes
* ----------------------------------------------------------------------------
* refb, refs and samp are held at their levels at one instant of the
* sampling edge, so no stage sits at a high-gain operating point (a DC sweep
* through the switching point did not converge at slow). The current of
* each source is the noise current that its node receives, given as a
* voltage by the H sources, and its DC value the stage's drive.

Vheld_refb  xref.refb 0     {vb}
Vheld_refs  xref.refs 0     {vs}
Vheld_samp  samp 0          {vp}
Hrefb       irefb 0         Vheld_refb 1
Hrefs       irefs 0         Vheld_refs 1
Hsamp       isamp 0         Vheld_samp 1

.control
set num_threads=1
set filetype=ascii
op
let drive_refb = i(vheld_refb)
print drive_refb
noise v(irefb) Vsrc dec 10 1k 100g 1
setplot previous
write ref_noise_refb.raw
noise v(ref_in) Vsrc dec 10 1k 100g 1
setplot previous
write ref_noise_ref_in.raw
.endc
.end
