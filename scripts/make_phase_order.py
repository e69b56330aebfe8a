"""Write the vddd disturbance line of benches/phase_order.sp, the only generated line of that deck."""
import pathlib
import random

DECK = pathlib.Path(__file__).resolve().parent.parent / "benches" / "phase_order.sp"
SEED = 20261223
AMPLITUDE = 0.03          # V, uniform
INTERVAL = 0.5            # ns between values
START, STOP = 2995.0, 3100.0   # ns, 5 ns before to 100 ns after the disturbed clock rise

generator = random.Random(SEED)
points = [(0.0, 0.0), (START, 0.0)]
t = START + INTERVAL
while t < STOP:
    points.append((t, generator.uniform(-AMPLITUDE, AMPLITUDE)))
    t += INTERVAL
points.append((t, 0.0))
line = "Vddd vddd 0 pwl(" + " ".join(f"{t:g}n {{vddd{v:+.5f}}}" for t, v in points) + ")"

lines = DECK.read_text().splitlines()
index = next(i for i, text in enumerate(lines) if text.startswith("Vddd "))
lines[index] = line
DECK.write_text("\n".join(lines) + "\n")
