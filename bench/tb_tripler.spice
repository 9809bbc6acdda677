* surroundings of the whole IP: source legs, reference current, pin inverters and loads

.include spice/tripler.spice

.param fin=20g ain=0.316 noise=0.2m

vdd vdd 0 {vdd}

* 50 ohm differential source, 0 dBm available: 0.316 V open-circuit a leg
.param t_cut=0 t_fall=30p
.if (t_cut > 0)
* input cut for the proof of a free oscillator: a raised-cosine envelope takes each leg's
* source to zero between t_cut and t_cut + t_fall, behind its 25 ohm
vsp spsine 0 dc 0 sin(0 {ain} {fin})
vsn snsine 0 dc 0 sin(0 {-ain} {fin})
bcutp sp 0 v = v(spsine) * (time < {t_cut} ? 1 : time > {t_cut + t_fall} ? 0 : 0.5 * (1 + cos(pi * (time - {t_cut}) / {t_fall})))
bcutn sn 0 v = v(snsine) * (time < {t_cut} ? 1 : time > {t_cut + t_fall} ? 0 : 0.5 * (1 + cos(pi * (time - {t_cut}) / {t_fall})))
.else
vsp sp 0 dc 0 sin(0 {ain} {fin})
vsn sn 0 dc 0 sin(0 {-ain} {fin})
.endif
* thermal noise of each 25 ohm leg to about 50 GHz, 0.2 mV rms, drawn from the run's seed;
* it starts the oscillator in free-running runs, as the circuit's own noise would;
* the steps are offset from the enable edge, because coincident breakpoints stalled the kit's MOS models
vnoisep sp spk dc 0 trrandom(2 9.7p 1.3p {noise} 0)
vnoisen sn snk dc 0 trrandom(2 9.7p 1.3p {noise} 0)
rsp spk inp 25
rsn snk inn 25

* reference current from the chip's bias source
ibias vdd ibias 100u

* enable and trim through kit inverters, from en_b, trim1_b and trim0_b that each bench drives
xinven en en_b vdd 0 sg13g2_inv_1
xinvtrim1 trim1 trim1_b vdd 0 sg13g2_inv_1
xinvtrim0 trim0 trim0_b vdd 0 sg13g2_inv_1

* the HBTs keep the kit's self-heating (selft 1); runs from en low converge with it at every corner
xdut inp inn outp outn ibias en trim1 trim0 vdd 0 tripler

* next stage: 50 fF a side
xloadp outp 0 cap_cmim w=5.75u l=5.75u
xloadn outn 0 cap_cmim w=5.75u l=5.75u
