// Model under test for the testbenches

// The including testbench gives the step as the macro LECBIO_DT and the fitted parameters as
// LECBIO_PARAMS, and drives inp, inn, mode, vctrl, the gain code gain1 gain0 and restore.
localparam real DT = `LECBIO_DT;
localparam longint STEP_PS = longint'(DT * 1.0e12);

real inp, inn, vctrl, out;
logic mode, gain1, gain0, restore, sat;

lecbio_frontend #(.DT(DT), `LECBIO_PARAMS) dut (
    .inp(inp), .inn(inn), .mode(mode), .vctrl(vctrl), .gain1(gain1), .gain0(gain0),
    .restore(restore), .out(out), .sat(sat)
);
