# Design failures met

Each entry: what failed, where it was seen (bench and corner, or a standalone block run), its
cause and its fix. Newest last.

