* HACIF operating-point guide for the filter in manual mode
.include nodeset_filter.inc
