* HACIF working-state check of the last AC run
* its operating point is the plot just before it (option keepopinfo)
set state_plot = "$curplot"
setplot previous
.include state.inc
setplot $state_plot
