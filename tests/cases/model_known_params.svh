// Known numbers for model/tb_seriesmatchlna.sv, a test input written by hand; do not edit

// carrier and fitted band (Hz)
localparam real FIT_CARRIER_HZ = 6.0e10;
localparam real FIT_LOW_HZ = 4.0e10;
localparam real FIT_HIGH_HZ = 8.0e10;

// stage 1 Rapp A_SAT (sqrt(W)) and P, noise factor F
localparam real STAGE1_SATURATION = 0.04;
localparam real STAGE1_SMOOTHNESS = 2.0;
localparam real STAGE1_NOISE_FACTOR = 2.0;

// stage 2 Rapp A_SAT (sqrt(W)) and P, noise factor F
localparam real STAGE2_SATURATION = 0.08;
localparam real STAGE2_SMOOTHNESS = 1.5;
localparam real STAGE2_NOISE_FACTOR = 6.0;

// poles and residues in rad/s
task load_rational_functions;
    begin
        // stage 1 poles
        set_pole_count(1, 2);
        set_pole(1, 0, -75398223686.15503, 364424747816.416);
        set_pole(1, 1, -75398223686.15503, -364424747816.416);
        // stage 1 S11
        set_constant(1, S11, 0.1, 0.0);
        set_residue(1, S11, 0, -12566370614.359173, 18849555921.538757);
        set_residue(1, S11, 1, -12566370614.359173, -18849555921.538757);
        // stage 1 S21
        set_constant(1, S21, 0.0, 0.0);
        set_residue(1, S21, 0, 188495559215.3876, -62831853071.79587);
        set_residue(1, S21, 1, 188495559215.3876, 62831853071.79587);
        // stage 1 S12
        set_constant(1, S12, 0.01, 0.0);
        set_residue(1, S12, 0, 1256637061.4359174, 628318530.7179587);
        set_residue(1, S12, 1, 1256637061.4359174, -628318530.7179587);
        // stage 1 S22
        set_constant(1, S22, 0.2, 0.0);
        set_residue(1, S22, 0, 18849555921.538757, -25132741228.718346);
        set_residue(1, S22, 1, 18849555921.538757, 25132741228.718346);
        // stage 2 poles
        set_pole_count(2, 3);
        set_pole(2, 0, -94247779607.6938, 395840674352.31396);
        set_pole(2, 1, -94247779607.6938, -395840674352.31396);
        set_pole(2, 2, -565486677646.1627, 0.0);
        // stage 2 S11
        set_constant(2, S11, -0.1, 0.0);
        set_residue(2, S11, 0, 56548667764.61628, -25132741228.718346);
        set_residue(2, S11, 1, 56548667764.61628, 25132741228.718346);
        set_residue(2, S11, 2, -31415926535.897934, 0.0);
        // stage 2 S21
        set_constant(2, S21, 0.5, 0.0);
        set_residue(2, S21, 0, -125663706143.59174, 157079632679.48965);
        set_residue(2, S21, 1, -125663706143.59174, -157079632679.48965);
        set_residue(2, S21, 2, 188495559215.3876, 0.0);
        // stage 2 S12
        set_constant(2, S12, 0.0, 0.0);
        set_residue(2, S12, 0, 1884955592.1538758, -1256637061.4359174);
        set_residue(2, S12, 1, 1884955592.1538758, 1256637061.4359174);
        set_residue(2, S12, 2, 0.0, 0.0);
        // stage 2 S22
        set_constant(2, S22, 0.1, 0.0);
        set_residue(2, S22, 0, -18849555921.538757, -12566370614.359173);
        set_residue(2, S22, 1, -18849555921.538757, 12566370614.359173);
        set_residue(2, S22, 2, 12566370614.359173, 0.0);
    end
endtask
