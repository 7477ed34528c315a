* no leaf cells: the model stands for the whole channel
