`timescale 1ns/1ps

module sar_adc_model_tb;

    localparam int SINE_POINTS = 1024;
    localparam int SINE_BIN = 503;
    localparam real FRAME_NS = 100.0;
    localparam real FULL_SCALE_V = 0.8;
    localparam int RAMP_CONVERSIONS = 16384;
    localparam real RAMP_SPAN_V = 0.9;
    localparam real INPUT_STEP_NS = 0.05;
    localparam real PI = 3.14159265358979;

    logic clk = 0;
    logic pd = 1;
    real vinp, vinn, vcm, differential;
    logic [9:0] dout;
    logic dvalid, ready;

    sar_adc_model dut (
        .clk(clk), .pd(pd), .vinp(vinp), .vinn(vinn),
        .dout(dout), .dvalid(dvalid), .ready(ready)
    );

    always #3.125 clk = ~clk;

    string mode, codes_path, inputs_path;
    integer codes_file;
    real inputs [$];
    logic sine_running = 0;

    task automatic apply(input real vd);
        differential = vd;
        vinp = vcm + vd / 2;
        vinn = vcm - vd / 2;
    endtask

    task automatic read_inputs;
        integer file, count;
        string line;
        real value;
        if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "dc mode needs +inputs=FILE");
        file = $fopen(inputs_path, "r");
        if (file == 0) $fatal(1, "cannot open %s", inputs_path);
        while ($fgets(line, file)) begin
            count = $sscanf(line, "%f", value);
            if (count == 1) inputs.push_back(value);
        end
        $fclose(file);
        if (inputs.size() == 0) $fatal(1, "%s holds no inputs", inputs_path);
    endtask

    // one code a frame, taken in the period after dvalid rises
    task automatic record_code;
        @(posedge dvalid);
        @(negedge clk);
        $fdisplay(codes_file, "%0d", dout);
    endtask

    // sine source
    real sine_start;
    always begin
        wait (sine_running);
        apply(FULL_SCALE_V * 10.0 ** (-1.0 / 20.0) * $sin(2.0 * PI * SINE_BIN / (SINE_POINTS * FRAME_NS) * ($realtime - sine_start)));
        #(INPUT_STEP_NS);
    end

    initial begin
        if (!$value$plusargs("mode=%s", mode)) mode = "sine";
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "no +codes=FILE");
        if (mode == "dc") read_inputs();
        else if (mode != "sine" && mode != "ramp") $fatal(1, "unknown mode %s", mode);
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0) $fatal(1, "cannot write %s", codes_path);

        #1;
        vcm = dut.analog.vcm_v;
        apply(0.0);
        #9 pd = 0;
        wait (ready === 1'b1);

        if (mode == "sine") begin
            sine_start = $realtime;
            sine_running = 1;
            repeat (SINE_POINTS) record_code();
        end else if (mode == "ramp") begin
            for (int sample = 0; sample < RAMP_CONVERSIONS; sample++) begin
                apply(-RAMP_SPAN_V + 2.0 * RAMP_SPAN_V * (sample + 0.5) / RAMP_CONVERSIONS);
                record_code();
            end
        end else begin
            foreach (inputs[index]) begin
                apply(inputs[index]);
                record_code();
            end
        end

        $fclose(codes_file);
        $display("conversions done at %0.1f ns", $realtime);
        $finish;
    end

endmodule
