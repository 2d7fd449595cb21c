// moibias: behavioural model of the programmable bias current generator.
//
// The output sinks code / 256 of the ladder's input current I_L into iout,
// and the trim word t scales I_L in steps of 1/128 about t = 28; enable gates
// the whole output, so the model is five equations:
//
//   I_L(T, vdd) = il0 * (1 + tc1 dT + tc2 dT^2) * (1 + (sv + svt dT) dV)
//                 with dT = T - t0 and dV = vdd - v0
//   code        = sum over i of 2^i * b_i, b_i = 0.5 (1 + tanh((V(code_i) - vdd/2) / vlogic))
//   t           = the same sum over the six trim pins
//   b_enable    = the same threshold on the enable pin
//   I(iout)     = I_L * (100 + t) / 128 * code / 256 * b_enable * tanh(V(iout) / vknee)
//
// il0 to svt are fitted at each process corner from runs of the reference and
// the feed over temperature and supply at t = 28 (benches/model.tcl). The
// branch and trim weights are the ideal binary ones. vknee is the output stack's knee: the output
// cascode and its stack leave saturation below about two saturation voltages.
// Continuous-time only: OpenVAF evaluates cross, timer, transition, idtmod
// and absdelay wrongly, so the code and trim pins are thresholded by tanh.
//
// The model carries the output current only; it draws no supply current.

`include "disciplines.vams"
`include "constants.vams"

module moibias(vdd, vss, enable, code0, code1, code2, code3, code4, code5, code6, code7,
               trim0, trim1, trim2, trim3, trim4, trim5, iout);
    inout vdd, vss, iout;
    input enable;
    input code0, code1, code2, code3, code4, code5, code6, code7;
    input trim0, trim1, trim2, trim3, trim4, trim5;
    electrical vdd, vss, enable, code0, code1, code2, code3, code4, code5, code6, code7;
    electrical trim0, trim1, trim2, trim3, trim4, trim5, iout;

    parameter real il0 = 8.0e-6 from (0:inf);     // A: I_L at t0 and v0
    parameter real t0 = 27.0;                      // C: temperature of il0
    parameter real v0 = 1.2 from (0:inf);          // V: supply of il0
    parameter real tc1 = 0.0;                      // 1/K: first temperature coefficient
    parameter real tc2 = 0.0;                      // 1/K^2: second temperature coefficient
    parameter real sv = 0.0;                       // 1/V: relative supply slope at t0
    parameter real svt = 0.0;                      // 1/(V K): change of the supply slope with temperature
    parameter real vknee = 0.05 from (0:inf);      // V: output knee above vss
    parameter real vlogic = 0.02 from (0:inf);     // V: width of the pins' threshold at vdd/2

    real supply, dt, dv, il, half, code, trim, on;

    analog begin
        supply = V(vdd, vss);
        dt = $temperature - `P_CELSIUS0 - t0;
        dv = supply - v0;
        il = il0 * (1.0 + tc1 * dt + tc2 * dt * dt) * (1.0 + (sv + svt * dt) * dv);

        half = supply / 2.0;
        code = 1.0 * 0.5 * (1.0 + tanh((V(code0, vss) - half) / vlogic))
             + 2.0 * 0.5 * (1.0 + tanh((V(code1, vss) - half) / vlogic))
             + 4.0 * 0.5 * (1.0 + tanh((V(code2, vss) - half) / vlogic))
             + 8.0 * 0.5 * (1.0 + tanh((V(code3, vss) - half) / vlogic))
             + 16.0 * 0.5 * (1.0 + tanh((V(code4, vss) - half) / vlogic))
             + 32.0 * 0.5 * (1.0 + tanh((V(code5, vss) - half) / vlogic))
             + 64.0 * 0.5 * (1.0 + tanh((V(code6, vss) - half) / vlogic))
             + 128.0 * 0.5 * (1.0 + tanh((V(code7, vss) - half) / vlogic));

        trim = 1.0 * 0.5 * (1.0 + tanh((V(trim0, vss) - half) / vlogic))
             + 2.0 * 0.5 * (1.0 + tanh((V(trim1, vss) - half) / vlogic))
             + 4.0 * 0.5 * (1.0 + tanh((V(trim2, vss) - half) / vlogic))
             + 8.0 * 0.5 * (1.0 + tanh((V(trim3, vss) - half) / vlogic))
             + 16.0 * 0.5 * (1.0 + tanh((V(trim4, vss) - half) / vlogic))
             + 32.0 * 0.5 * (1.0 + tanh((V(trim5, vss) - half) / vlogic));

        on = 0.5 * (1.0 + tanh((V(enable, vss) - half) / vlogic));

        I(iout, vss) <+ il * (100.0 + trim) / 128.0 * code / 256.0 * on * tanh(V(iout, vss) / vknee);
    end
endmodule
