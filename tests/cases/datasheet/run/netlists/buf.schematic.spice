* buf
