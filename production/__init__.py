from .procedure import BINS, Limits, Plan, Result, brackets, measure, thresholds
from .tester import BITS, Capture, CaptureError, Reading, Tester, Timing, read_code, schedule, thermometer_count
