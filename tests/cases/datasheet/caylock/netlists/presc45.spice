* presc45, extracted by Magic
