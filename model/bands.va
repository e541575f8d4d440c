// =============================================================================
// bands.va  Fitted oscillator of all eight bands, band-selected
// =============================================================================
`include "constants.vams"
`include "disciplines.vams"

module bands(vctrl, vbp, b0, b1, b2, x, y);
    inout vctrl, vbp, b0, b1, b2, x, y;
    electrical vctrl, vbp, b0, b1, b2, x, y;

    // tuning of each band about vc0: f = f0_b + k1_b dv + k2_b dv^2
    parameter real f0_0 = 2.9e9;   parameter real k1_0 = -6e9;   parameter real k2_0 = 0;
    parameter real f0_1 = 3.2e9;   parameter real k1_1 = -6e9;   parameter real k2_1 = 0;
    parameter real f0_2 = 3.5e9;   parameter real k1_2 = -7e9;   parameter real k2_2 = 0;
    parameter real f0_3 = 3.8e9;   parameter real k1_3 = -7e9;   parameter real k2_3 = 0;
    parameter real f0_4 = 4.1e9;   parameter real k1_4 = -8e9;   parameter real k2_4 = 0;
    parameter real f0_5 = 4.4e9;   parameter real k1_5 = -8e9;   parameter real k2_5 = 0;
    parameter real f0_6 = 4.7e9;   parameter real k1_6 = -9e9;   parameter real k2_6 = 0;
    parameter real f0_7 = 5.0e9;   parameter real k1_7 = -9e9;   parameter real k2_7 = 0;
    parameter real vc0      =  0.35;

    // proportional path, shared by every band
    parameter real vbp0     =  0.33;
    parameter real gbuf     =  0.53;
    parameter real kbp      = -7.3e9;

    // integration, as the single-band oscillator
    parameter real fmin     =  1.0e8        from (0:inf);
    parameter real points   =  50           from [8:inf);
    parameter real approach =  0.5          from (0:1];
    parameter real fine     =  0.1e-12      from (0:inf);
    parameter real hstep    =  0            from [0:inf);
    parameter real settle   =  0.1          from (0:1];
    parameter real cnode    =  1.0e-12      from (0:inf);

    integer band;
    real dvc, fb0, fk1, fk2, f, h, w, a2, pull, hbound;

    analog begin
        // band code from the logic levels
        band = 0;
        if (V(b0) > 0.5) band = band + 1;
        if (V(b1) > 0.5) band = band + 2;
        if (V(b2) > 0.5) band = band + 4;
        case (band)
            0: begin fb0 = f0_0; fk1 = k1_0; fk2 = k2_0; end
            1: begin fb0 = f0_1; fk1 = k1_1; fk2 = k2_1; end
            2: begin fb0 = f0_2; fk1 = k1_2; fk2 = k2_2; end
            3: begin fb0 = f0_3; fk1 = k1_3; fk2 = k2_3; end
            4: begin fb0 = f0_4; fk1 = k1_4; fk2 = k2_4; end
            5: begin fb0 = f0_5; fk1 = k1_5; fk2 = k2_5; end
            6: begin fb0 = f0_6; fk1 = k1_6; fk2 = k2_6; end
            default: begin fb0 = f0_7; fk1 = k1_7; fk2 = k2_7; end
        endcase

        // frequency
        dvc = V(vctrl) - vc0;
        f   = fb0 + fk1*dvc + fk2*dvc*dvc + kbp*(V(vbp) - vbp0 - gbuf*dvc);
        f   = max(f, fmin);

        // rotation rate, pre-warped for the run's maximum step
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

        // step bound towards each rising zero of x, for the divider's slicer
        hbound = 1/(points*f);
        if (V(x) < 0 && V(y) < 0)
            hbound = min(hbound, max(fine, approach*V(x)/(w*V(y))));
        $bound_step(hbound);
    end
endmodule
