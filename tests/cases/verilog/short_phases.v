// komdelay_8n short phase testbench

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

    // record OUT's edges
    always @(OUT) begin
        changes = changes + 1;
        if (OUT === 1'b1)
            out_rise = $realtime;
        if (OUT === 1'b0)
            out_fall = $realtime;
    end

    initial begin
        // release PD with CLK low, and wait past the wake-up time
        #5 PD = 1'b0;

        // send a 3 ns high phase
        #1035 CLK = 1'b1;
        #3 CLK = 1'b0;
        #37 $display("pulse_width = %0.6f", out_fall - out_rise);

        // send a 30 ps low glitch in a high phase
        #5 CLK = 1'b1;
        #20 CLK = 1'b0;
        #0.03 CLK = 1'b1;
        changes = 0;
        #30 $display("glitch_changes = %0d", changes);
        $display("out = %b", OUT);
        $finish;
    end
endmodule
