from .bitstream import FS, Bitstream, BitstreamError, levels, mean, read_bitstream, write_bitstream
from .spectrum import MODEL, TONE, Analysis, Sndr, SpectrumError, sndr
