// ==============================================================================
//  ikal_stage.va  --  IKAL gain stage, admittances, noise and a3
// ==============================================================================
// Admittances and the forward term are exact at the extraction frequency
// only. Each imaginary part is written as a capacitance (B / omega), which
// may be negative.

`include "disciplines.vams"

module ikal_stage(in, out, gnd);
    inout in, out, gnd;
    electrical in, out, gnd;

    // --------------------------------------------------------------------------
    //  Parameters
    // --------------------------------------------------------------------------
    (* units = "S",     desc = "input conductance"           *) parameter real g11 = 0.0;
    (* units = "F",     desc = "input susceptance / omega"   *) parameter real c11 = 0.0;
    (* units = "S",     desc = "output conductance"          *) parameter real g22 = 0.0;
    (* units = "F",     desc = "output susceptance / omega"  *) parameter real c22 = 0.0;
    (* units = "S",     desc = "forward conductance"         *) parameter real g21 = 0.0;
    (* units = "F",     desc = "forward susceptance / omega" *) parameter real c21 = 0.0;
    (* units = "V^-2",  desc = "third-order coefficient"     *) parameter real a3  = 0.0;
    (* units = "A^2/Hz", desc = "input noise current density" *) parameter real in2 = 0.0 from [0:inf);

    real vin, drive;

    analog begin
        vin   = V(in, gnd);
        drive = vin + a3 * vin * vin * vin;

        // port admittances
        I(in, gnd)  <+ g11 * vin + c11 * ddt(vin);
        I(out, gnd) <+ g22 * V(out, gnd) + c22 * ddt(V(out, gnd));

        // forward transfer, i = Y21 (v + a3 v^3)
        I(out, gnd) <+ g21 * drive + c21 * ddt(drive);

        // input-referred noise
        I(in, gnd)  <+ white_noise(in2, "input");
    end
endmodule
