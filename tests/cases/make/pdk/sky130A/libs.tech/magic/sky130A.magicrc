# loads no technology, so Magic falls back to its minimum technology
