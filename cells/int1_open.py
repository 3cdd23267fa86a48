# the loop benches' view: the same devices, the OTA outputs brought out as otap/otan
import runpy
import sys

sys.argv = ["int1.py", "--loop-break"]
runpy.run_path(__file__.replace("_open.py", ".py"), run_name="__main__")
