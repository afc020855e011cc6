* HACIF operating-point guide for the filter in manual mode
.include nodeset_filter.inc
* every other node of the filter, so that Newton starts near the working state (about 220
* iterations an operating point from the nets above alone; doc/notes/operating_point.md)
.include nodeset_nodes.inc
