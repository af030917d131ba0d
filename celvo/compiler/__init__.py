"""celvo's own netlister and tiler: capacitor arrays (and, later, switches)."""
