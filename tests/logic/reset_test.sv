`timescale 1ps / 1ps

// Reset test of conversion_control: no output may be X or Z once rst_n is low
module reset_test;

    localparam int PERIOD_PS    = 4000;
    localparam int START_PS     = 20000;
    localparam int RELEASE_PS   = 61000;
    localparam int END_PS       = 1261000;
    localparam int OUTPUT_BITS  = 19;
    localparam int INPUT_CASES  = 32;
    localparam int CLOCK_MODES  = 3;
    localparam int CASES        = INPUT_CASES * CLOCK_MODES;

    // Clock modes: stopped low, stopped high, running from power-up
    function automatic string clock_name(int mode);
        case (mode)
            0:       return "stopped low";
            1:       return "stopped high";
            default: return "running";
        endcase
    endfunction

    function automatic string output_name(int bit_index);
        string names [OUTPUT_BITS] = '{
            "busy", "pileup", "overflow", "valid",
            "code[0]", "code[1]", "code[2]", "code[3]",
            "code[4]", "code[5]", "code[6]", "code[7]",
            "range_latched", "acquire", "discharge", "hold",
            "connect", "hard_rst", "soft_rst"};
        return names[bit_index];
    endfunction

    logic [OUTPUT_BITS-1:0] unknown [CASES];

    for (genvar n = 0; n < CASES; n++) begin : cases
        localparam int  CLOCK_MODE = n / INPUT_CASES;
        localparam int  LEVELS     = n % INPUT_CASES;

        logic       clk;
        logic       running;
        logic       rst_n;
        logic       hit;
        logic       trigger;
        logic       above;
        logic       range;
        logic [5:0] int_cycles;
        logic [OUTPUT_BITS-1:0] outputs;

        conversion_control dut (
            .clk, .rst_n, .hit, .trigger, .above, .range, .int_cycles,
            .soft_rst(outputs[18]), .hard_rst(outputs[17]), .connect(outputs[16]),
            .hold(outputs[15]), .discharge(outputs[14]), .acquire(outputs[13]),
            .range_latched(outputs[12]), .code(outputs[11:4]), .valid(outputs[3]),
            .overflow(outputs[2]), .pileup(outputs[1]), .busy(outputs[0])
        );

        // Power-up: reset low and the inputs at their levels from time zero
        initial begin
            rst_n      = 1'b0;
            hit        = LEVELS[0];
            above      = LEVELS[1];
            range      = LEVELS[2];
            int_cycles = LEVELS[3] ? 6'd63 : 6'd0;
            trigger    = LEVELS[4];
            clk        = (CLOCK_MODE == 1);
            running    = (CLOCK_MODE == 2);
            #(START_PS) running = 1'b1;
            #(RELEASE_PS - START_PS) rst_n = 1'b1;
        end

        always #(PERIOD_PS / 2) if (running) clk = ~clk;

        // Sampled halfway between clock edges
        initial begin
            unknown[n] = '0;
            #(PERIOD_PS / 4);
            while ($time < END_PS) begin
                for (int i = 0; i < OUTPUT_BITS; i++)
                    if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[n][i] = 1'b1;
                #(PERIOD_PS / 2);
            end
        end
    end

    initial begin
        int total;
        int missed_cases;

        #(END_PS + PERIOD_PS);
        total = 0;
        missed_cases = 0;
        for (int n = 0; n < CASES; n++) begin
            if (unknown[n] != '0) begin
                string list;
                list = "";
                for (int i = OUTPUT_BITS - 1; i >= 0; i--)
                    if (unknown[n][i]) list = {list, " ", output_name(i)};
                $display("miss: clock %s, hit %0d above %0d range %0d int_cycles %0d trigger %0d:%s",
                         clock_name(n / INPUT_CASES), n % 2, (n / 2) % 2, (n / 4) % 2,
                         ((n / 8) % 2) ? 63 : 0, (n / 16) % 2, list);
                missed_cases++;
            end
            total += $countones(unknown[n]);
        end
        $display("reset test: %0d cases, %0d with an unknown output", CASES, missed_cases);
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
