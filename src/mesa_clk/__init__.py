"""mesa_clk: double-height clock cells for SKY130"""

PREFIX = "mesa_clk__"
