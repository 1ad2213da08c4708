module tb_broken;
    logic ready
    initial $finish(0);
endmodule
