import io
import threading
from concurrent.futures import ThreadPoolExecutor

from . import fits, search

class SharedSearch:
    """Band searches at vmid for several references at once, as fits.band_search runs them. Each code's
    oscillator run goes once however many searches count it, and the codes that a search counts next are
    started together."""

    def __init__(self, corner, vmid, workers=4):
        self.corner, self.vmid = corner, vmid
        self.pool = ThreadPoolExecutor(workers)
        self.lock = threading.Lock()
        self.runs = {}  # code: future of its frequency at vmid

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.pool.shutdown(cancel_futures=True)

    def start(self, codes):
        with self.lock:
            for code in codes:
                if code not in self.runs:
                    self.runs[code] = self.pool.submit(self._frequency, code)

    def _frequency(self, code):
        return fits.oscillator_points(self.corner, f"search{code}", [(code, self.vmid)])[code, self.vmid]

    def frequency(self, code):
        self.start([code])
        return self.runs[code].result()

    def code(self, reference):
        """The code that fits.band_search picks for this reference."""
        def count(code):
            return fits.window_count(self.frequency(code), reference)

        return search.successive_approximation(count, fits.WINDOW_CYCLES, ahead=self.start)

    def searched(self, references):
        """Frequency at vmid by code, in the order that fits.band_search visits the codes when it searches these
        references one after the other with one dict. Every later fit then sees exactly that dict."""
        ordered = {}
        for reference in references:
            def count(code):
                ordered[code] = self.frequency(code)
                return fits.window_count(ordered[code], reference)

            search.successive_approximation(count, fits.WINDOW_CYCLES)
        return ordered


class ThreadOutput:
    """Standard output in which a thread can hold back what it prints, so that reports that run side by side
    come out whole and in a fixed order."""

    def __init__(self, stream):
        self.stream, self.local = stream, threading.local()

    def write(self, text):
        return getattr(self.local, "buffer", self.stream).write(text)

    def flush(self):
        self.stream.flush()

    def held(self, function, *args):
        """function(*args) with its printing held back. Returns its result and what it printed."""
        self.local.buffer = io.StringIO()
        try:
            return function(*args), self.local.buffer.getvalue()
        finally:
            del self.local.buffer
