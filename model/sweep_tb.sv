`timescale 1ps / 1ps

// Conversions of the model under the conversion control, one for each line of
// a stimulus file ("range dac_code window charge trigger label"), with the
// code, the overflow flag, the code that the model predicts and whether the
// model's own discriminator fired written to +out=FILE. A line with trigger 1
// is a forced conversion, started at the pulse's start.
module sweep_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       range_in = 1'b0;
    logic [3:0] dac_code = 4'd8;
    logic [5:0] int_cycles = 6'd48;
    real        in = 0.0;
    real        ibias = 0.0;
    logic       trigger = 1'b0;

    logic soft_rst, hard_rst, connect, hold, discharge, acquire, range_latched;
    logic hit, above, valid, overflow, pileup, busy;
    logic [7:0] code;

    channel_model model (
        .in(in), .ibias(ibias), .dac_code(dac_code),
        .soft_rst(soft_rst), .hard_rst(hard_rst), .connect(connect), .hold(hold),
        .discharge(discharge), .acquire(acquire), .range(range_latched),
        .hit(hit), .above(above)
    );

    conversion_control control (
        .clk(clk), .rst_n(rst_n), .hit(hit), .trigger(trigger), .above(above),
        .range(range_in), .int_cycles(int_cycles),
        .soft_rst(soft_rst), .hard_rst(hard_rst), .connect(connect), .hold(hold),
        .discharge(discharge), .acquire(acquire), .range_latched(range_latched),
        .code(code), .valid(valid), .overflow(overflow), .pileup(pileup), .busy(busy)
    );

    always #2000 clk = ~clk;

    // SiPM pulse of 1 ns rise and 40 ns decay, charge = amplitude * 39 ns
    task automatic pulse(input real charge);
        real amplitude, t;
        amplitude = charge / 39e-9;
        for (int k = 0; k < 8000; k++) begin
            t = k * 100e-12;
            in = amplitude * ($exp(-t / 40e-9) - $exp(-t / 1e-9));
            #100;
        end
        in = 0.0;
    endtask

    bit fired;
    always @(posedge hit) fired = 1'b1;

    initial begin
        string stimulus, result, label;
        int fd_in, fd_out, count, high, dac, window, forced, index, predicted;
        real charge;
        bit timed_out;

        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "sweep_tb: no +stimulus=FILE");
        if (!$value$plusargs("out=%s", result)) $fatal(1, "sweep_tb: no +out=FILE");
        fd_in = $fopen(stimulus, "r");
        if (fd_in == 0) $fatal(1, "sweep_tb: cannot open %s", stimulus);
        fd_out = $fopen(result, "w");
        if (fd_out == 0) $fatal(1, "sweep_tb: cannot write %s", result);

        // Bias, reset and acquisition
        ibias = 10e-6;
        #100_000 rst_n = 1'b1;
        wait (!acquire);
        #2_000_000;

        index = 0;
        while (!$feof(fd_in)) begin
            count = $fscanf(fd_in, "%d %d %d %f %d %s\n", high, dac, window, charge, forced, label);
            if (count <= 0) continue;
            if (count != 6 || (forced != 0 && forced != 1))
                $fatal(1, "sweep_tb: garbled line %0d of %s", index + 1, stimulus);

            range_in = high[0];
            dac_code = dac[3:0];
            int_cycles = window[5:0];
            #500_000;

            // Pulses land at a different phase of the clock each time
            #((index * 1237) % 4000);
            fired = 1'b0;
            fork
                pulse(charge);
                if (forced) begin
                    trigger = 1'b1;
                    #24_000 trigger = 1'b0;
                end
            join_none

            timed_out = 1'b0;
            fork : wait_valid
                begin
                    @(posedge valid);
                    disable wait_valid;
                end
                begin
                    #5_000_000 timed_out = 1'b1;
                    disable wait_valid;
                end
            join
            if (timed_out) $fatal(1, "sweep_tb: no valid for line %0d", index + 1);

            predicted = model.predict_code(charge, high[0], window, dac);
            $fdisplay(fd_out, "%s %0d %0d %0d %.6e %0d %0d %0d %0d", label, high, dac, window,
                      charge, code, overflow, predicted, fired);
            wait (!busy);
            #1_000_000;
            index++;
        end

        $fclose(fd_out);
        $display("sweep_tb: %0d conversions", index);
        $finish;
    end

endmodule
