# SDT edge shape seen differently by the comparator and the next cell

The first SDT cell had a single inverter after its middle node. A skewed cell's middle node falls more slowly, so its output edge was slower than the unskewed one. The comparator reads the edge at its inverter threshold and the next cell at its switch threshold, and the two saw a time difference that differed by 11 to 17 ps. In the SAR core the step seen by the comparator and the step passed down the chain disagreed by that much (hand run of sar_core at tt, residues 10 and 390 ps).

Each cell now has three inverters after the middle node, so every edge that leaves a cell has the same shape whatever its skew. The disagreement fell to under 3 ps, at the cost of about 40 ps of delay a cell.
