// =============================================================================
// osc.va  Fitted oscillator as an amplitude-held quadrature pair
// =============================================================================
`include "constants.vams"
`include "disciplines.vams"

module osc(vctrl, vbp, x, y);
    inout vctrl, vbp, x, y;
    electrical vctrl, vbp, x, y;

    // tuning fit
    parameter real f0       =  4.0e9;
    parameter real vc0      =  0.35;
    parameter real kc1      = -8.0e9;
    parameter real kc2      =  0.0;
    parameter real vbp0     =  0.33;
    parameter real gbuf     =  0.53;
    parameter real kbp      = -7.3e9;

    // integration
    parameter real fmin     =  1.0e8        from (0:inf);
    parameter real points   =  50           from [8:inf);
    parameter real approach =  0.5          from (0:1];
    parameter real fine     =  0.1e-12      from (0:inf);
    parameter real hstep    =  0            from [0:inf);
    parameter real settle   =  0.1          from (0:1];
    parameter real cnode    =  1.0e-12      from (0:inf);
    // start: until tfree the vbp term is left out, while a transistor bias
    // that drives vbp comes up with the supply
    parameter real tfree    =  0            from [0:inf);

    real dvc, f, h, w, a2, pull, hbound;

    analog begin
        // frequency
        dvc = V(vctrl) - vc0;
        f   = f0 + kc1*dvc + kc2*dvc*dvc;
        if ($abstime >= tfree)
            f = f + kbp*(V(vbp) - vbp0 - gbuf*dvc);
        f   = max(f, fmin);

        // rotation rate
        // Trapezoidal steps of h turn the pair by 2 atan(w h/2), not w h, which
        // at 1 ps and 4 GHz runs 0.005 % slow. With hstep set to the run's
        // maximum step, the rate is pre-warped so that full steps turn it exactly.
        if (hstep > 0) begin
            h = min(hstep, 1/(points*f));
            w = 2/h*tan(`M_PI*f*h);
        end else
            w = 2*`M_PI*f;

        // rotation and radial pull to 1 V
        a2   = V(x)*V(x) + V(y)*V(y);
        pull = settle*w*(1 - a2);
        I(x) <+ ddt(cnode*V(x)) + cnode*( w*V(y) - pull*V(x));
        I(y) <+ ddt(cnode*V(y)) + cnode*(-w*V(x) - pull*V(y));

        // step bound
        // Steps shrink towards each rising zero of x, to a share of the time
        // left and down to fine, because the divider's slicer sees a crossing
        // only at the next time point.
        hbound = 1/(points*f);
        if (V(x) < 0 && V(y) < 0)
            hbound = min(hbound, max(fine, approach*V(x)/(w*V(y))));
        $bound_step(hbound);
    end
endmodule
