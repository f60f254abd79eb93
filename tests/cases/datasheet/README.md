# amplifier

## 2. Block diagram

```
 IN ──► A ──► OUT
```

## 3. Results
