name = "cases"
gds = ["cell.gds",
lef = "cells.lef"
