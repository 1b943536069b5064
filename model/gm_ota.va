// ==============================================================================
// gm_ota.va : differential transconductor with limit, loss and lag
// ==============================================================================

`include "disciplines.vams"

module gm_ota(outp, outn, inp, inn);
    inout outp, outn, inp, inn;
    electrical outp, outn, inp, inn;
    electrical lag;

    // instance parameters, so every placement carries its own values
    (* type="instance" *) parameter real gm   = 376.52e-6 from (0:inf);
    (* type="instance" *) parameter real ilim = 100e-6    from (0:inf);
    (* type="instance" *) parameter real gout = 0.0       from [0:inf);
    (* type="instance" *) parameter real tau  = 0.0       from [0:inf);
    (* type="instance" *) parameter real gcm  = 1e-3      from (0:inf);

    real vcm;

    analog begin
        // excess phase: v_lag + tau dv_lag/dt = v_in, on a 1 S node
        I(lag) <+ V(lag) - V(inp, inn);
        I(lag) <+ tau * ddt(V(lag));

        // output current into outp, out of outn
        I(outp, outn) <+ -ilim * tanh(gm * V(lag) / ilim);
        I(outp, outn) <+ gout * V(outp, outn);

        // The outputs have no other path to ground, so an ideal CMFB holds
        // their common mode at 0 V without loading the differential signal.
        vcm = (V(outp) + V(outn)) / 2;
        I(outp) <+ gcm * vcm;
        I(outn) <+ gcm * vcm;
    end
endmodule
