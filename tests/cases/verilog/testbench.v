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
        if (OUTB !== ~OUT)
            mismatches = mismatches + 1;
    end

    // wait until an absolute time
    task until(input real time_ns);
        #(time_ns - $realtime);
    endtask

    initial begin
        // release PD with CLK low, and watch OUT through the wake-up time
        until(5.0);
        PD = 1'b0;
        until(6.0);
        $display("x_after_release = %b", OUT);
        until(4.0 + dut.T_WAKE);
        $display("x_before_wake = %b", OUT);
        until(1000.0);
        $display("wake_level = %b", OUT);
        $display("wake_release = %0.6f", out_fall - 5.0);

        // run 20 ns phases
        until(1020.0);
        CLK = 1'b1;
        until(1040.0);
        CLK = 1'b0;
        until(1060.0);
        CLK = 1'b1;
        until(1080.0);
        CLK = 1'b0;
        $display("td_rise = %0.6f", dut.TD_RISE);
        $display("td_fall = %0.6f", dut.TD_FALL);
        $display("t_wake = %0.6f", dut.T_WAKE);
        $display("rise_delay = %0.6f", out_rise - 1060.0);
        until(1100.0);
        $display("fall_delay = %0.6f", out_fall - 1080.0);

        // assert PD with CLK still, then raise CLK while PD is high
        until(1110.0);
        PD = 1'b1;
        changes = 0;
        until(1130.0);
        CLK = 1'b1;
        until(1160.0);
        $display("pd_changes = %0d", changes);
        PD = 1'b0;
        until(1161.0);
        $display("pd_x = %b", OUT);
        until(2160.0);
        $display("pd_release = %0.6f", out_rise - 1160.0);

        // assert PD 3 ns into a falling edge
        until(2180.0);
        CLK = 1'b0;
        until(2183.0);
        PD = 1'b1;
        changes = 0;
        until(2220.0);
        $display("edge_changes = %0d", changes);
        PD = 1'b0;
        until(3220.0);
        $display("edge_release = %0.6f", out_fall - 2220.0);

        // run on after power-down, with one short high phase
        until(3240.0);
        CLK = 1'b1;
        until(3250.0);
        CLK = 1'b0;
        until(3270.0);
        $display("rise_after_pd = %0.6f", out_rise - 3240.0);
        $display("short_fall = %0.6f", out_fall - 3250.0);
        $display("outb_mismatches = %0d", mismatches);
        $finish;
    end
endmodule
