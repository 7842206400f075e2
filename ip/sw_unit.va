// sw_unit: one shunt of sw_core, on-resistance with a current limit or C_OFF with its loss

`include "disciplines.vams"

module sw_unit(d, g, t0, t1, t2, s);
inout d, s;
input g, t0, t1, t2;
electrical d, g, t0, t1, t2, s;

// transmit mode
(* type="instance" *) parameter real ron = 2.0 from (0:inf);
(* type="instance" *) parameter real isat = 1.0 from (0:inf);

// receive mode at code 0, and what each trim bit adds when its switch is on
(* type="instance" *) parameter real coff = 0.3e-12 from [0:inf);
(* type="instance" *) parameter real goff = 1e-4 from [0:inf);
(* type="instance" *) parameter real ctrim0 = 0 from (-inf:inf);
(* type="instance" *) parameter real ctrim1 = 0 from (-inf:inf);
(* type="instance" *) parameter real ctrim2 = 0 from (-inf:inf);
(* type="instance" *) parameter real gtrim0 = 0 from (-inf:inf);
(* type="instance" *) parameter real gtrim1 = 0 from (-inf:inf);
(* type="instance" *) parameter real gtrim2 = 0 from (-inf:inf);

// control levels, a smooth step at vmid so that the model stays continuous
(* type="instance" *) parameter real vmid = 0.9 from (0:inf);
parameter real vstep = 0.02 from (0:inf);

real on, bit0, bit1, bit2, c, goff_code, v;

analog begin
    on = 0.5 * (1 + tanh((V(g, s) - vmid) / vstep));
    bit0 = 0.5 * (1 + tanh((V(t0, s) - vmid) / vstep));
    bit1 = 0.5 * (1 + tanh((V(t1, s) - vmid) / vstep));
    bit2 = 0.5 * (1 + tanh((V(t2, s) - vmid) / vstep));

    // C_OFF(code) and G_OFF(code)
    c = coff + bit0 * ctrim0 + bit1 * ctrim1 + bit2 * ctrim2;
    goff_code = goff + bit0 * gtrim0 + bit1 * gtrim1 + bit2 * gtrim2;

    // The channel is 1/ron for small signals and limits at isat, so that a large drive compresses.
    v = V(d, s);
    I(d, s) <+ on * isat * tanh(v / (ron * isat)) + (1 - on) * goff_code * v;
    I(d, s) <+ ddt(c * v);
end

endmodule
