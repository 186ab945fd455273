module logic_fatal;
    initial $fatal(1, "stopped on purpose");
endmodule
