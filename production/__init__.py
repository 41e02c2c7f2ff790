from .procedure import Limits, Plan, Result, brackets, measure, thresholds
from .tester import BITS, Capture, CaptureError, Reading, Tester, Timing, code_count, schedule
