// Class-C output stage model

`include "constants.vams"
`include "disciplines.vams"

module pa_class_c(drive, supply, i0, i1, i2, pout, pae, va, angle, clamp);
    input drive, supply;
    output i0, i1, i2, pout, pae, va, angle, clamp;
    electrical drive, supply, i0, i1, i2, pout, pae, va, angle, clamp;

    // square law of one side's stack, which enters triode at vds = knee * (vgs - vt)
    parameter real k = 0 from [0:inf);
    parameter real vt = 0 from [0:inf);
    parameter real knee = 0 from [0:inf);

    // class-C gate bias, and gate amplitude per volt of source amplitude with the pre-driver at its clamp
    parameter real vg = 0 from [0:inf);
    parameter real gain = 0 from [0:inf);

    // drain load of one side at the first three harmonics, choke resistance and network efficiency
    parameter real r1 = 0 from [0:inf);
    parameter real x1 = 0;
    parameter real r2 = 0 from [0:inf);
    parameter real x2 = 0;
    parameter real r3 = 0 from [0:inf);
    parameter real x3 = 0;
    parameter real rdc = -1;
    parameter real eta = 0 from [0:1];

    // swing loop target, drain peak above its mean per volt of supply
    parameter real swing = 0 from [0:inf);

    // pre-driver current at its clamp, bias and reference current, source resistance of each input
    parameter real ipre = -1;
    parameter real ibias = -1;
    parameter real rs = 50 from (0:inf);

    // switches and iteration counts
    parameter integer triode = 1 from [0:1];
    parameter integer loop = 1 from [0:1];
    parameter integer points = 128 from [16:4096];
    parameter integer triode_steps = 40 from [1:1000];
    parameter integer loop_steps = 32 from [1:200];

    real vs, vdd, vamax, target, drive_amp, va_lo, va_hi, peak;
    real dc, a1, b1, a2, b2, a3, b3, half_angle;
    real pload, pdc, pin;
    integer pass, clamped;

    // saturation-only pulse K (vg + va cos(theta) - vt)^2 over |theta| < phi, with cos(phi) = (vt - vg) / va
    analog function real saturation_pulse;
        input va, vg, vt, k;
        output dc, second, phi;
        real va, vg, vt, k, dc, second, phi, c, scale;
        begin
            if (va <= 0.0) begin
                c = 1.0;
                phi = 0.0;
            end else begin
                c = (vt - vg) / va;
                if (c >= 1.0) phi = 0.0;
                else if (c <= -1.0) phi = `M_PI;
                else phi = acos(c);
            end
            scale = k * va * va / `M_PI;
            dc = 0.5 * scale * (phi + sin(phi) * cos(phi) - 4.0 * c * sin(phi) + 2.0 * c * c * phi);
            second = scale * (0.5 * sin(2.0 * phi) + 0.5 * phi + 0.125 * sin(4.0 * phi)
                     - 2.0 * c * (sin(3.0 * phi) / 3.0 + sin(phi)) + c * c * sin(2.0 * phi));
            saturation_pulse = scale * (2.0 * sin(phi) - 2.0 / 3.0 * sin(phi) * sin(phi) * sin(phi)
                               - c * (2.0 * phi + sin(2.0 * phi)) + 2.0 * c * c * sin(phi));
        end
    endfunction

    // first-order drain current of the stack
    analog function real stack_current;
        input vov, vds, k, knee;
        real vov, vds, k, knee, vx;
        begin
            if (vov <= 0.0)
                stack_current = 0.0;
            else if (vds >= knee * vov)
                stack_current = k * vov * vov;
            else begin
                vx = max(vds, 0.0) / knee;
                stack_current = k * (vov * vov - (vov - vx) * (vov - vx));
            end
        end
    endfunction

    // drain voltage of one side, less the supply, from the current's harmonics
    analog function real drain_swing;
        input theta, a1, b1, a2, b2, a3, b3, r1, x1, r2, x2, r3, x3;
        real theta, a1, b1, a2, b2, a3, b3, r1, x1, r2, x2, r3, x3;
        begin
            drain_swing = -((r1 * a1 + x1 * b1) * cos(theta) - (x1 * a1 - r1 * b1) * sin(theta))
                          - ((r2 * a2 + x2 * b2) * cos(2.0 * theta) - (x2 * a2 - r2 * b2) * sin(2.0 * theta))
                          - ((r3 * a3 + x3 * b3) * cos(3.0 * theta) - (x3 * a3 - r3 * b3) * sin(3.0 * theta));
        end
    endfunction

    // Fourier coefficients of the current that the drain waveform of the given coefficients allows
    analog function real triode_pulse;
        input va, vdd, vg, vt, k, knee, rdc, r1, x1, r2, x2, r3, x3, points, dc, a1, b1, a2, b2, a3, b3;
        output new_dc, new_b1, new_a2, new_b2, new_a3, new_b3;
        real va, vdd, vg, vt, k, knee, rdc, r1, x1, r2, x2, r3, x3, dc, a1, b1, a2, b2, a3, b3;
        real new_dc, new_b1, new_a2, new_b2, new_a3, new_b3;
        real theta, vds, current, s0, s1, c1, s2, c2, s3, c3;
        integer points, m;
        begin
            s0 = 0.0; c1 = 0.0; s1 = 0.0; c2 = 0.0; s2 = 0.0; c3 = 0.0; s3 = 0.0;
            for (m = 0; m < points; m = m + 1) begin
                theta = `M_PI * (2.0 * m + 1.0 - points) / points;
                vds = vdd - rdc * dc + drain_swing(theta, a1, b1, a2, b2, a3, b3, r1, x1, r2, x2, r3, x3);
                current = stack_current(vg + va * cos(theta) - vt, vds, k, knee);
                s0 = s0 + current;
                c1 = c1 + current * cos(theta);
                s1 = s1 + current * sin(theta);
                c2 = c2 + current * cos(2.0 * theta);
                s2 = s2 + current * sin(2.0 * theta);
                c3 = c3 + current * cos(3.0 * theta);
                s3 = s3 + current * sin(3.0 * theta);
            end
            new_dc = s0 / points;
            new_b1 = 2.0 * s1 / points;
            new_a2 = 2.0 * c2 / points;
            new_b2 = 2.0 * s2 / points;
            new_a3 = 2.0 * c3 / points;
            new_b3 = 2.0 * s3 / points;
            triode_pulse = 2.0 * c1 / points;
        end
    endfunction

    // settled pulse: saturation estimate, then iteration on triode entry
    analog function real settled_pulse;
        input va, vdd, vg, vt, k, knee, rdc, r1, x1, r2, x2, r3, x3, points, triode, steps;
        output dc, b1, a2, b2, a3, b3, phi;
        real va, vdd, vg, vt, k, knee, rdc, r1, x1, r2, x2, r3, x3;
        real dc, b1, a2, b2, a3, b3, phi;
        real a1, new_dc, new_a1, new_b1, new_a2, new_b2, new_a3, new_b3, change, last_change, relax;
        integer points, triode, steps, step;
        begin
            a1 = saturation_pulse(va, vg, vt, k, dc, a2, phi);
            b1 = 0.0;
            b2 = 0.0;
            a3 = 0.0;
            b3 = 0.0;
            if (triode == 1 && a1 > 0.0) begin
                relax = 0.5;
                last_change = 1e30;
                for (step = 0; step < steps; step = step + 1) begin
                    new_a1 = triode_pulse(va, vdd, vg, vt, k, knee, rdc, r1, x1, r2, x2, r3, x3, points,
                                          dc, a1, b1, a2, b2, a3, b3,
                                          new_dc, new_b1, new_a2, new_b2, new_a3, new_b3);

                    // Halve the relaxation whenever the fundamental moves more than in the last step,
                    // because deep in triode the plain iteration overshoots and oscillates.
                    change = abs(new_a1 - a1) + abs(new_b1 - b1);
                    if (change > last_change) relax = 0.5 * relax;
                    last_change = change;
                    dc = dc + relax * (new_dc - dc);
                    a1 = a1 + relax * (new_a1 - a1);
                    b1 = b1 + relax * (new_b1 - b1);
                    a2 = a2 + relax * (new_a2 - a2);
                    b2 = b2 + relax * (new_b2 - b2);
                    a3 = a3 + relax * (new_a3 - a3);
                    b3 = b3 + relax * (new_b3 - b3);
                end
            end
            settled_pulse = a1;
        end
    endfunction

    // drain peak above its mean
    analog function real drain_peak;
        input a1, b1, a2, b2, a3, b3, r1, x1, r2, x2, r3, x3, points;
        real a1, b1, a2, b2, a3, b3, r1, x1, r2, x2, r3, x3;
        integer points, m;
        begin
            drain_peak = 0.0;
            for (m = 0; m < points; m = m + 1)
                drain_peak = max(drain_peak, drain_swing(`M_PI * (2.0 * m + 1.0 - points) / points,
                                                         a1, b1, a2, b2, a3, b3, r1, x1, r2, x2, r3, x3));
        end
    endfunction

    analog begin
        // reject a parameter left unset
        if (k <= 0.0) $fatal(1, "pa_class_c: parameter k must be set above 0");
        if (vt <= 0.0) $fatal(1, "pa_class_c: parameter vt must be set above 0");
        if (knee <= 0.0) $fatal(1, "pa_class_c: parameter knee must be set above 0");
        if (vg <= 0.0) $fatal(1, "pa_class_c: parameter vg must be set above 0");
        if (gain <= 0.0) $fatal(1, "pa_class_c: parameter gain must be set above 0");
        if (r1 <= 0.0 || r2 <= 0.0 || r3 <= 0.0) $fatal(1, "pa_class_c: parameters r1, r2 and r3 must be set above 0");
        if (rdc < 0.0) $fatal(1, "pa_class_c: parameter rdc must be set");
        if (eta <= 0.0) $fatal(1, "pa_class_c: parameter eta must be set above 0");
        if (swing <= 0.0) $fatal(1, "pa_class_c: parameter swing must be set above 0");
        if (ipre < 0.0 || ibias < 0.0) $fatal(1, "pa_class_c: parameters ipre and ibias must be set");

        vs = max(V(drive), 0.0);
        vdd = V(supply);
        vamax = gain * vs;
        target = swing * vdd;

        // try the clamp first, then bisect the drive down to the loop target
        drive_amp = vamax;
        a1 = settled_pulse(drive_amp, vdd, vg, vt, k, knee, rdc, r1, x1, r2, x2, r3, x3, points, triode,
                           triode_steps, dc, b1, a2, b2, a3, b3, half_angle);
        peak = drain_peak(a1, b1, a2, b2, a3, b3, r1, x1, r2, x2, r3, x3, points);
        clamped = (loop == 0 || peak <= target) ? 1 : 0;
        if (clamped == 0) begin
            va_lo = 0.0;
            va_hi = vamax;
            for (pass = 0; pass < loop_steps; pass = pass + 1) begin
                drive_amp = 0.5 * (va_lo + va_hi);
                a1 = settled_pulse(drive_amp, vdd, vg, vt, k, knee, rdc, r1, x1, r2, x2, r3, x3, points, triode,
                                   triode_steps, dc, b1, a2, b2, a3, b3, half_angle);
                peak = drain_peak(a1, b1, a2, b2, a3, b3, r1, x1, r2, x2, r3, x3, points);
                if (peak < target) va_lo = drive_amp;
                else va_hi = drive_amp;
            end
        end

        // compute load power of both sides and PAE, with the pre-driver current scaled by its drive
        pload = eta * r1 * (a1 * a1 + b1 * b1);
        pin = vs * vs / (4.0 * rs);
        pdc = vdd * (2.0 * dc + ibias + ipre * (vamax > 0.0 ? drive_amp * drive_amp / (vamax * vamax) : 0.0));

        V(i0) <+ dc;
        V(i1) <+ a1;
        V(i2) <+ a2;
        V(pout) <+ 10.0 * log(max(pload, 1e-30) / 1e-3);
        V(pae) <+ 100.0 * (pload - pin) / max(pdc, 1e-12);
        V(va) <+ drive_amp;
        V(angle) <+ 360.0 / `M_PI * half_angle;
        V(clamp) <+ clamped;
    end
endmodule
