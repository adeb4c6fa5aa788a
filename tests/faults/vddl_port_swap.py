# Deliberate test bug: moves the A pin of converter lc_d1 from d[1] to d[0] in the block's final
# netlist, so that a converter takes another port's net. make gls must see the counter load a
# wrong value.
import re
import sys
from pathlib import Path

path = Path(sys.argv[1])
text = path.read_text()

converter = re.compile(r"(cordial_lcmlc_x1\s+lc_d1\s*\(\s*\.A\()d\[1\](\s*\))")
if len(converter.findall(text)) != 1:
    sys.exit(f"{path}: converter lc_d1 does not take A from d[1]")
path.write_text(converter.sub(r"\1d[0]\2", text))
