* =============================================================================
* detector.sp  Tri-state phase-frequency detector with hold and lock window
* =============================================================================
.subckt detector refd fbd hold up dn win treset=50p tpfd=30p tedge=10p tgate=1p twin=40p

* edge flip-flops, data held high
Ahigh   high                              detector_high
Aupff   high refd  NULL clear upq  NULL   detector_ff
Adnff   high fbd   NULL clear dnq  NULL   detector_ff

* reset once both are up, or while hold is high
* The and gate gives one tgate to the or gate, so that both pulses still last
* exactly treset when the edges coincide.
Aboth   [upq dnq]  both                   detector_reset
Aclear  [both hold] clear                 detector_clear

* output delay and analog copies
Aupbuf  upq        upd                    detector_out
Adnbuf  dnq        dnd                    detector_out
Adac    [upd dnd]  [up dn]                detector_dac

* lock window
* As in the transistor PFD, win is sampled once both flip-flops are up. It is
* set when the later edge came less than twin after the earlier one, and is
* valid only while hold is low.
Afirst  [upq dnq]  first                  detector_first
Alate   first      late                   detector_window
Aearly  late       early                  detector_not
Asample [upq dnq]  sample                 detector_sample
Awinff  early sample NULL NULL wind NULL  detector_ff
Awin    [wind]     [win]                  detector_dac

* models
* XSPICE takes no delay under 1 ps. The flip-flops switch in 2 tgate (event
* delay plus output delay) and the gates make up the rest, so UP rises tpfd
* after its reference edge. The window path puts the earlier edge's late copy
* exactly twin behind the later edge's sample clock.
.model detector_high    d_pullup    (load=0)
.model detector_ff      d_dff       (clk_delay={tgate} reset_delay={tgate} rise_delay={tgate} fall_delay={tgate} ic=0)
.model detector_reset   d_and       (rise_delay={treset - 3*tgate} fall_delay={treset - 3*tgate})
.model detector_clear   d_or        (rise_delay={tgate} fall_delay={tgate})
.model detector_out     d_buffer    (rise_delay={tpfd - 2*tgate} fall_delay={tpfd - 2*tgate})
.model detector_first   d_or        (rise_delay={tgate} fall_delay={tgate})
.model detector_window  d_buffer    (rise_delay={twin - tgate} fall_delay={tgate})
.model detector_not     d_inverter  (rise_delay={tgate} fall_delay={tgate})
.model detector_sample  d_and       (rise_delay={tgate} fall_delay={tgate})
.model detector_dac     dac_bridge  (out_low=0 out_high=1 t_rise={tedge} t_fall={tedge})
.ends detector
