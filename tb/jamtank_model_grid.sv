`timescale 1ns / 1ps

module jamtank_model_grid;

    localparam int FIRST_MV = 150;
    localparam int LAST_MV = 1050;
    localparam int STEP_MV = 10;

    logic       clk_ref = 0;
    logic       en = 1;
    logic       bias_en = 1;
    logic       settle = 0;
    logic       core_en = 1;
    logic [2:0] band = 0;
    real        vtune = 0.6;
    real        freq_hz, kvco_hz_per_v, amplitude_vpp, ready_ns;
    logic       amplitude_ok, settled;

    jamtank_model model (.*);

    initial begin
        string file;
        integer handle;
        if (!$value$plusargs("grid=%s", file)) $fatal(1, "no +grid=FILE");
        handle = $fopen(file, "w");
        if (handle == 0) $fatal(1, "cannot write %s", file);
        #1;
        $fdisplay(handle, "band vtune freq_hz kvco_hz_per_v amplitude_vpp");
        for (int code = 0; code < 8; code++) begin
            for (int millivolts = FIRST_MV; millivolts <= LAST_MV; millivolts += STEP_MV) begin
                band = code;
                vtune = millivolts / 1000.0;
                #1;
                $fdisplay(handle, "%0d %.3f %.9e %.6e %.6e", code, vtune, freq_hz, kvco_hz_per_v, model.steady_vpp);
            end
        end
        $fclose(handle);
        $finish;
    end

endmodule
