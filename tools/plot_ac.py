"""Plot the filter's AC response from the ac bench's record"""

import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

record = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/hacif.sim.ac/spec/ac/tt/ac_response.txt"
output = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/ac_tt.png"

print(f"plotting {record} to {output}")
data = np.loadtxt(record)
frequency, gain = data[:, 0], data[:, 1]
figure, axis = plt.subplots(figsize=(6, 3.6))
axis.plot(frequency / 1e6, gain)
axis.axvspan(78, 82, color="green", alpha=0.1)
axis.set_xlabel("frequency (MHz)")
axis.set_ylabel("gain (dB)")
axis.set_title("HACIF at tt after centring and trim (extracted gm_main, ac bench)")
axis.grid(True, alpha=0.3)
figure.tight_layout()
figure.savefig(output, dpi=80)
print(f"gain at 80 MHz: {np.interp(80e6, frequency, gain):.2f} dB")
