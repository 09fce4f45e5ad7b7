// komdelay_8n model testbench

`timescale 1ns / 1ps

module testbench;
    parameter CORNER = "tt";

    reg CLK = 1'b0;
    reg PD = 1'b1;
    wire OUT;
    wire OUTB;

    komdelay_8n #(.CORNER(CORNER)) dut (.CLK(CLK), .OUT(OUT), .OUTB(OUTB), .IREF(1'b0), .PD(PD),
        .VDD(1'b1), .VSS(1'b0));

    real out_rise = 0.0;
    real out_fall = 0.0;
    integer changes = 0;
    integer mismatches = 0;

    // record OUT's edges
    always @(OUT) begin
        changes = changes + 1;
        if (OUT === 1'b1)
            out_rise = $realtime;
        if (OUT === 1'b0)
            out_fall = $realtime;
    end

    // check OUTB one step after each change
    always @(OUT or OUTB) begin
        #0.001;
        if (OUTB !== ~OUT || OUT === 1'bx)
            mismatches = mismatches + 1;
    end

    initial begin
        // release PD with CLK low
        #5 PD = 1'b0;

        // run 20 ns phases
        #35 CLK = 1'b1;
        #20 CLK = 1'b0;
        #20 CLK = 1'b1;
        #20 CLK = 1'b0;
        $display("td_rise = %0.6f", dut.TD_RISE);
        $display("td_fall = %0.6f", dut.TD_FALL);
        $display("rise_delay = %0.6f", out_rise - 80.0);
        #20 $display("fall_delay = %0.6f", out_fall - 100.0);

        // assert PD with CLK still, then raise CLK while PD is high
        #10 PD = 1'b1;
        changes = 0;
        #20 CLK = 1'b1;
        #30 $display("pd_changes = %0d", changes);
        PD = 1'b0;
        #20 $display("pd_release = %0.6f", out_rise - 180.0);

        // assert PD 3 ns into a falling edge
        #20 CLK = 1'b0;
        #3 PD = 1'b1;
        changes = 0;
        #37 $display("edge_changes = %0d", changes);
        PD = 1'b0;
        #20 $display("edge_release = %0.6f", out_fall - 260.0);

        // run on after power-down, with one short high phase
        #20 CLK = 1'b1;
        #10 CLK = 1'b0;
        #20 $display("rise_after_pd = %0.6f", out_rise - 300.0);
        $display("short_fall = %0.6f", out_fall - 310.0);
        $display("outb_mismatches = %0d", mismatches);
        $finish;
    end
endmodule
