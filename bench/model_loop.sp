* iwagro behavioural loop (template, filled by scripts/lib/modeldeck.tcl): @TITLE@
*
* The Verilog-A DCO (model/iwagro_dco.va) fitted to this corner's transistor DCO; an analog part
* that samples the DCO's phase at every REF rise and holds it through the cycle; the logic (rtl/)
* and the TDC quantiser (model/tdcq.sv) in one d_cosim instance (Icarus). The logic's clocks
* (CKR, REF) and every value it reads are settled levels: no edge is timed through a bridge.
*
* Phase. theta (node th, periods) is the DCO's phase: a DCO edge at each integer. theta_ref, the
* phase at REF's rise (the middle of its 2 ps ramp), is held by two integrators that alternate by
* cycle parity: me integrates the DCO's frequency through even cycles and decays to 0 through odd
* ones, mo the other way round, so theta_ref = theta - (ge me + (1 - ge) mo) is exact while the
* cycle lasts (the ramps are linear, so the trapezoidal rule integrates them exactly). The decay
* rate 5e9/s leaves exp(-20) of a cycle's phase after the next cycle.
* Input stage, counter, retiming: the first DCO edge after REF is floor(theta_ref) + 1 and RT comes
* on the next; RT here is high from phase floor(theta_ref) + 2 to + 4 and CKR from + 5 to + 7 (RT
* retimed by three DCO periods, as reftime does), both low while the hold changes hands at REF's
* rise (HV). Both are smooth steps of theta (width 0.01
* period); a bridge sees them within one time step (at most @TMAX@), which moves when the logic
* acts, never what it reads. DIVO is theta / 64 as a smooth square wave.
* Time step: the phase integrals are exact at any step; the largest step bounds only the delay from
* a phase threshold to RT and CKR (FINE then takes effect up to that much late: below 2e-5 of a
* period of phase for a code step of 1 MHz).

.param vdd=@VDD@
.model dcom iwagro_dco @DCOPARAMS@
.include @LOGIC@

VDD vdd 0 {vdd}
* the DCO's own supply (a slow drift after lock for design review R8; else vdd)
VDCO vdco 0 @VDCO@
VRSTN RSTN 0 PWL(0 0 @RSTN@ 0 {@RSTN@+20p} {vdd})
VREF REF 0 PWL(@REF@)
* cycle parity: 1 through even reference cycles
VGE ge 0 PWL(@GE@)
* held phase valid: 0 from 3 ps before to 4 ps after each REF rise (the hold passes between the
* two integrators then, and theta_ref sweeps through a cycle's worth of phase)
VHV hv 0 PWL(@HV@)

* ---- the DCO -------------------------------------------------------------------------------------
NDCO vdco 0 KICK BAND4 BAND3 BAND2 BAND1 BAND0 @FINE@ th fout OUTP OUTN dcom

* ---- the DCO's phase at REF ----------------------------------------------------------------------
Cme me 0 1p
Bme 0 me I=1p*(v(fout)*1e9*v(ge) - 5e9*v(me)*(1-v(ge)))
Cmo mo 0 1p
Bmo 0 mo I=1p*(v(fout)*1e9*(1-v(ge)) - 5e9*v(mo)*v(ge))
Bthr thr 0 V=v(th) - v(ge)*v(me) - (1-v(ge))*v(mo)
* integer part of theta_ref, and mod 64; fraction in 1/65536 period; DCO period in 1/1024 ps
Bn0 n0 0 V=floor(v(thr))
Bnr nr 0 V=v(n0) - 64*floor(v(n0)/64)
Bfr fr 0 V=floor((v(thr) - v(n0))*65536)
Btq tq 0 V=min(floor(1024000/max(v(fout), 0.98)), 1048575)
@BITS@

* ---- input stage, counter sample, retiming, divider ----------------------------------------------
Brt QRT 0 V=v(hv)*vdd*0.25*(1+tanh((v(th)-v(n0)-2)/0.01))*(1-tanh((v(th)-v(n0)-4)/0.01))
Bckr CKR 0 V=v(hv)*vdd*0.25*(1+tanh((v(th)-v(n0)-5)/0.01))*(1-tanh((v(th)-v(n0)-7)/0.01))
Bdivo DIVO 0 V=vdd*0.5*(1+tanh(8*sin(6.283185307179586*v(th)/64)))

* ---- the logic and the quantiser -----------------------------------------------------------------
@LOGICINST@

.ic v(th)=0 v(me)=0 v(mo)=0
.options method=trap
.tran 1p @TSTOP@ 0 @TMAX@ uic
.control
pre_osdi @OSDI@
run
echo model_loop_done
.endc
.end
