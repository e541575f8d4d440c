* =============================================================================
* detector.sp  Tri-state phase-frequency detector
* =============================================================================
.subckt detector refd fbd up dn treset=50p tpfd=30p tedge=10p tgate=1p

* edge flip-flops, data held high
Ahigh   high                              detector_high
Aupff   high refd  NULL reset upq  NULL   detector_ff
Adnff   high fbd   NULL reset dnq  NULL   detector_ff

* reset once both are up
Areset  [upq dnq]  reset                  detector_reset

* output delay and analog copies
Aupbuf  upq        upd                    detector_out
Adnbuf  dnq        dnd                    detector_out
Adac    [upd dnd]  [up dn]                detector_dac

* models
* XSPICE takes no delay under 1 ps. The flip-flops switch in 2 tgate (event
* delay plus output delay) and the gates make up the rest, so UP rises tpfd
* after its reference edge and both pulses last exactly treset when the edges
* coincide.
.model detector_high   d_pullup    (load=0)
.model detector_ff     d_dff       (clk_delay={tgate} reset_delay={tgate} rise_delay={tgate} fall_delay={tgate} ic=0)
.model detector_reset  d_and       (rise_delay={treset - 2*tgate} fall_delay={treset - 2*tgate})
.model detector_out    d_buffer    (rise_delay={tpfd - 2*tgate} fall_delay={tpfd - 2*tgate})
.model detector_dac    dac_bridge  (out_low=0 out_high=1 t_rise={tedge} t_fall={tedge})
.ends detector
